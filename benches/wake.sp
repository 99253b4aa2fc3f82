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
* RST_N is released at 50 ns, PD falls at 100 ns, on the same phase of the clock as ever; VOUT starts
* pulled low.
vrst D_RST_N 0 pwl(0 0 50n 0 51n {dvdd})
vpd D_PD 0 pwl(0 {dvdd} 100n {dvdd} 101n 0)

.param range=0
vrange D_RANGE 0 {dvdd * range}

xdut AVDD DVDD 0 VREFIN VCM CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9
+ RANGE PD CLK RST_N VOUT READY dac10
cready READY 0 20f

* INTEGRATION
* Gear integration and the clock's short edges keep the sequencer's kit cells counting right at the
* default reltol. With the trapezoidal rule the flops' nodes ring from step to step, and at ff, 100 C and
* DVDD 1.62 V a state flop took its input twice in one clock edge (BUF fell back to REF, so READY never
* rose); reltol 1e-4 cured it at 2.3 times the run time.
.options method=gear

.control
set wr_vecnames
set wr_singlescale

* RUN LENGTH
* The limit falls 2 us after PD, at 2.1 us, and the last 200 ns show that VOUT stays in its band. A 5 ns
* step limit resolves the 3 mV band and costs less than the default of 1 ns.
save vout pd ready code_value xdut.en_bias xdut.en_ref xdut.en_buf
tran 1n 2.3u 0 5n
wrdata wake.txt v(vout) v(pd) v(ready) v(code_value) v(xdut.en_bias) v(xdut.en_ref) v(xdut.en_buf)
.endc
.end
