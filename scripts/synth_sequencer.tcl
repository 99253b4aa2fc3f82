# yosys -c scripts/synth_sequencer.tcl; writes build/seq/dac_sequencer.json and .v
yosys -import

set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
file mkdir build/seq

read_liberty -lib $lib
read_slang rtl/dac_sequencer.sv
hierarchy -check -top dac_sequencer
synth -top dac_sequencer -flatten -nofsm
dfflibmap -liberty $lib -dont_use *lpflow*
abc -liberty $lib -dont_use *lpflow* -dont_use *probe*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
stat -liberty $lib
check -assert
write_json build/seq/dac_sequencer.json
write_verilog -noattr build/seq/dac_sequencer.v
