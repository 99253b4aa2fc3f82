wake: power-down release to VOUT within 2 LSB of the ideal output, with the sequencer, at one code
.include ../spice/dac10.spice
.include common/macro_bench.spice
.include common/control_drivers.spice

* CODE
* Each case sets .param code; the bits are its binary digits, and CODE_VALUE carries it into the table.
.param code=1023
vd0 D0 0 {dvdd * (floor(code / 1) - 2 * floor(code / 2))}
vd1 D1 0 {dvdd * (floor(code / 2) - 2 * floor(code / 4))}
vd2 D2 0 {dvdd * (floor(code / 4) - 2 * floor(code / 8))}
vd3 D3 0 {dvdd * (floor(code / 8) - 2 * floor(code / 16))}
vd4 D4 0 {dvdd * (floor(code / 16) - 2 * floor(code / 32))}
vd5 D5 0 {dvdd * (floor(code / 32) - 2 * floor(code / 64))}
vd6 D6 0 {dvdd * (floor(code / 64) - 2 * floor(code / 128))}
vd7 D7 0 {dvdd * (floor(code / 128) - 2 * floor(code / 256))}
vd8 D8 0 {dvdd * (floor(code / 256) - 2 * floor(code / 512))}
vd9 D9 0 {dvdd * (floor(code / 512) - 2 * floor(code / 1024))}
vcode CODE_VALUE 0 {code}

* RESET AND POWER-DOWN
* RST_N is released at 100 ns, PD falls at 300 ns; VOUT starts pulled low.
vrst D_RST_N 0 pwl(0 0 100n 0 101n {dvdd})
vpd D_PD 0 pwl(0 {dvdd} 300n {dvdd} 301n 0)

xdut AVDD DVDD 0 VREFIN VCM CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9
+ PD CLK RST_N VOUT READY dac10
cready READY 0 20f

* The counter of the sequencer as kit cells counts short at the default reltol of 1e-3 at fast_hot and at
* ff, 100 C, DVDD 1.62 V (29 to 31 and 35 to 37 in the buffer phase, so READY comes 20 to 40 ns early),
* and whether it does moves with the step and the tolerances. At 1e-4 and 1e-5 it counts right at every
* corner, and READY's time is what this bench judges.
.options reltol=1e-4

.control
set wr_vecnames
set wr_singlescale

* RUN LENGTH
* The limit falls 2 us after PD, at 2.3 us, and the last 200 ns show that VOUT stays in its band. A 5 ns
* step limit resolves the 3 mV band and costs less than the default of 1 ns.
save vout pd ready code_value xdut.en_bias xdut.en_ref xdut.en_buf
tran 1n 2.5u 0 5n
wrdata wake.txt v(vout) v(pd) v(ready) v(code_value) v(xdut.en_bias) v(xdut.en_ref) v(xdut.en_buf)
.endc
.end
