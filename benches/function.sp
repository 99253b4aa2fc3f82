function: macro woken by the sequencer, then codes 0, 1, 31, 32, 511, 512, 513, 992, 1023
.include ../spice/dac10.spice
.include common/macro_bench.spice
.include common/control_drivers.spice

* CODE SEQUENCE
* Code 0 is held through the wake-up until 1.9 us, 150 ns after READY rises, and every later code for
* 400 ns, to 5.1 us. Each output is the mean of the last 50 ns of its code, so a code that has not settled
* reads as an error.
.param t1=1.9u t2=2.3u t3=2.7u t4=3.1u t5=3.5u t6=3.9u t7=4.3u t8=4.7u edge=1n
vd0 D0 0 pwl(0 0 {t1} 0 {t1+edge} {dvdd} {t3} {dvdd} {t3+edge} 0 {t4} 0 {t4+edge} {dvdd} {t5} {dvdd} {t5+edge} 0 {t6} 0 {t6+edge} {dvdd} {t7} {dvdd} {t7+edge} 0 {t8} 0 {t8+edge} {dvdd})
vd1 D1 0 pwl(0 0 {t2} 0 {t2+edge} {dvdd} {t3} {dvdd} {t3+edge} 0 {t4} 0 {t4+edge} {dvdd} {t5} {dvdd} {t5+edge} 0 {t8} 0 {t8+edge} {dvdd})
vd2 D2 0 pwl(0 0 {t2} 0 {t2+edge} {dvdd} {t3} {dvdd} {t3+edge} 0 {t4} 0 {t4+edge} {dvdd} {t5} {dvdd} {t5+edge} 0 {t8} 0 {t8+edge} {dvdd})
vd3 D3 0 pwl(0 0 {t2} 0 {t2+edge} {dvdd} {t3} {dvdd} {t3+edge} 0 {t4} 0 {t4+edge} {dvdd} {t5} {dvdd} {t5+edge} 0 {t8} 0 {t8+edge} {dvdd})
vd4 D4 0 pwl(0 0 {t2} 0 {t2+edge} {dvdd} {t3} {dvdd} {t3+edge} 0 {t4} 0 {t4+edge} {dvdd} {t5} {dvdd} {t5+edge} 0 {t8} 0 {t8+edge} {dvdd})
vd5 D5 0 pwl(0 0 {t3} 0 {t3+edge} {dvdd} {t5} {dvdd} {t5+edge} 0 {t7} 0 {t7+edge} {dvdd})
vd6 D6 0 pwl(0 0 {t4} 0 {t4+edge} {dvdd} {t5} {dvdd} {t5+edge} 0 {t7} 0 {t7+edge} {dvdd})
vd7 D7 0 pwl(0 0 {t4} 0 {t4+edge} {dvdd} {t5} {dvdd} {t5+edge} 0 {t7} 0 {t7+edge} {dvdd})
vd8 D8 0 pwl(0 0 {t4} 0 {t4+edge} {dvdd} {t5} {dvdd} {t5+edge} 0 {t7} 0 {t7+edge} {dvdd})
vd9 D9 0 pwl(0 0 {t5} 0 {t5+edge} {dvdd})
* WAKE
* RST_N is released at 50 ns and PD falls at 100 ns, so READY rises at about 1745 ns.
vrst D_RST_N 0 pwl(0 0 50n 0 51n {dvdd})
vpd D_PD 0 pwl(0 {dvdd} 100n {dvdd} 101n 0)

vrange D_RANGE 0 0

xdut AVDD DVDD 0 VREFIN VCM CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9
+ RANGE PD CLK RST_N VOUT READY dac10
cready READY 0 20f

* INTEGRATION
* Gear integration, as in the wake bench, so that the sequencer's kit cells count right (benches/wake.sp).
.options method=gear

.control
save vout
tran 1n 5.1u 0 2n
meas tran v_0 avg v(vout) from=1850n to=1900n
meas tran v_1 avg v(vout) from=2250n to=2300n
meas tran v_31 avg v(vout) from=2650n to=2700n
meas tran v_32 avg v(vout) from=3050n to=3100n
meas tran v_511 avg v(vout) from=3450n to=3500n
meas tran v_512 avg v(vout) from=3850n to=3900n
meas tran v_513 avg v(vout) from=4250n to=4300n
meas tran v_992 avg v(vout) from=4650n to=4700n
meas tran v_1023 avg v(vout) from=5050n to=5100n
let error_0 = abs(v_0 - (0.7 + 0 * 1.6 / 1024)) / (1.6 / 1024)
let error_1 = abs(v_1 - (0.7 + 1 * 1.6 / 1024)) / (1.6 / 1024)
let error_31 = abs(v_31 - (0.7 + 31 * 1.6 / 1024)) / (1.6 / 1024)
let error_32 = abs(v_32 - (0.7 + 32 * 1.6 / 1024)) / (1.6 / 1024)
let error_511 = abs(v_511 - (0.7 + 511 * 1.6 / 1024)) / (1.6 / 1024)
let error_512 = abs(v_512 - (0.7 + 512 * 1.6 / 1024)) / (1.6 / 1024)
let error_513 = abs(v_513 - (0.7 + 513 * 1.6 / 1024)) / (1.6 / 1024)
let error_992 = abs(v_992 - (0.7 + 992 * 1.6 / 1024)) / (1.6 / 1024)
let error_1023 = abs(v_1023 - (0.7 + 1023 * 1.6 / 1024)) / (1.6 / 1024)
let error = vector(9)
let error[0] = error_0
let error[1] = error_1
let error[2] = error_31
let error[3] = error_32
let error[4] = error_511
let error[5] = error_512
let error[6] = error_513
let error[7] = error_992
let error[8] = error_1023
let worst = vecmax(error)
echo "err_lsb = $&worst"
.endc
.end
