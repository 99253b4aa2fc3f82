* SEQUENCER INPUTS
* 50 MHz clock with 0.2 ns edges; PD, RST_N and RANGE from the deck's D_PD, D_RST_N and D_RANGE, each
* through a kit buffer.
* The clock's edges are as short as a kit buffer's. A 1 ns ramp let the simulator take a step of 0.4 ns
* across the flops' clock edge at the default reltol, so a counter flop passed two states in one edge; the
* ramp's end is a breakpoint, from which the steps restart short while the kit cells switch.
vclock D_CLK 0 pulse(0 {dvdd} 5n 0.2n 0.2n 9.8n 20n)
rclock D_CLK G_CLK 1k
xclock G_CLK 0 0 DRIVE DRIVE CLK sky130_fd_sc_hd__clkbuf_2
rpd D_PD G_PD 1k
xpd G_PD 0 0 DRIVE DRIVE PD sky130_fd_sc_hd__buf_2
rrst D_RST_N G_RST_N 1k
xrst G_RST_N 0 0 DRIVE DRIVE RST_N sky130_fd_sc_hd__buf_2
rrange D_RANGE G_RANGE 1k
xrange G_RANGE 0 0 DRIVE DRIVE RANGE sky130_fd_sc_hd__buf_2
