wake: power-down release to VOUT within 2 LSB of the ideal output, with the sequencer, codes 1023, 512 and 557
.include ../spice/dac10.spice
.include common/macro_bench.spice
.include common/control_drivers.spice

* CODE
* The code bits are held by .param b0 ... b9; the later runs set codes 512 and 557.
.param b0=1 b1=1 b2=1 b3=1 b4=1 b5=1 b6=1 b7=1 b8=1 b9=1
vd0 D0 0 {dvdd * b0}
vd1 D1 0 {dvdd * b1}
vd2 D2 0 {dvdd * b2}
vd3 D3 0 {dvdd * b3}
vd4 D4 0 {dvdd * b4}
vd5 D5 0 {dvdd * b5}
vd6 D6 0 {dvdd * b6}
vd7 D7 0 {dvdd * b7}
vd8 D8 0 {dvdd * b8}
vd9 D9 0 {dvdd * b9}

* RESET AND POWER-DOWN
* RST_N is released at 100 ns, PD falls at 300 ns; VOUT starts pulled low.
vrst D_RST_N 0 pwl(0 0 100n 0 101n {dvdd})
vpd D_PD 0 pwl(0 {dvdd} 300n {dvdd} 301n 0)

xdut AVDD DVDD 0 VREFIN VCM CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9
+ PD CLK RST_N VOUT READY dac10
cready READY 0 20f

.control
set wr_vecnames
set wr_singlescale

* RUN LENGTH
* The limit falls 2 us after PD, at 2.3 us, and the last 200 ns show that VOUT stays in its band. A 5 ns
* step limit resolves the 3 mV band and costs less than the default of 1 ns.
save vout pd xdut.en_bias xdut.en_ref xdut.en_buf
tran 1n 2.5u 0 5n
wrdata wake_1023.txt v(vout) v(pd) v(xdut.en_bias) v(xdut.en_ref) v(xdut.en_buf)

alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=0
alterparam b5=0
alterparam b6=0
alterparam b7=0
alterparam b8=0
reset
save vout pd
tran 1n 2.5u 0 5n
wrdata wake_512.txt v(vout) v(pd)

alterparam b0=1
alterparam b2=1
alterparam b3=1
alterparam b5=1
reset
save vout pd
tran 1n 2.5u 0 5n
wrdata wake_557.txt v(vout) v(pd)
.endc
.end
