.include supplies.spice
* The bench's own drivers run from a supply of their own, so that DVDD carries the macro's current alone.
vdrive DRIVE 0 {dvdd}

* CODE DRIVERS
* Kit buffers on DVDD give the code bits real edges and a real drive.
.subckt code_drivers DVDD VSS D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9
r0 D0 G0 1k
r1 D1 G1 1k
r2 D2 G2 1k
r3 D3 G3 1k
r4 D4 G4 1k
r5 D5 G5 1k
r6 D6 G6 1k
r7 D7 G7 1k
r8 D8 G8 1k
r9 D9 G9 1k
x0 G0 VSS VSS DVDD DVDD CODE0 sky130_fd_sc_hd__buf_2
x1 G1 VSS VSS DVDD DVDD CODE1 sky130_fd_sc_hd__buf_2
x2 G2 VSS VSS DVDD DVDD CODE2 sky130_fd_sc_hd__buf_2
x3 G3 VSS VSS DVDD DVDD CODE3 sky130_fd_sc_hd__buf_2
x4 G4 VSS VSS DVDD DVDD CODE4 sky130_fd_sc_hd__buf_2
x5 G5 VSS VSS DVDD DVDD CODE5 sky130_fd_sc_hd__buf_2
x6 G6 VSS VSS DVDD DVDD CODE6 sky130_fd_sc_hd__buf_2
x7 G7 VSS VSS DVDD DVDD CODE7 sky130_fd_sc_hd__buf_2
x8 G8 VSS VSS DVDD DVDD CODE8 sky130_fd_sc_hd__buf_2
x9 G9 VSS VSS DVDD DVDD CODE9 sky130_fd_sc_hd__buf_2
.ends code_drivers
xdrivers DRIVE 0 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 code_drivers

* SLICER LOAD
cload VOUT 0 5p
