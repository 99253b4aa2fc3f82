function: macro woken by the sequencer, then codes 0, 1, 31, 32, 511, 512, 513, 992, 1023
.include ../spice/dac10.spice
.include common/macro_bench.spice
.include common/control_drivers.spice

* CODE SEQUENCE
* Code 0 is held through the wake-up until 2.7 us, and every later code for 700 ns.
vd0 D0 0 pwl(0n 0 2700n 0 2701n {dvdd} 4100n {dvdd} 4101n 0 4800n 0 4801n {dvdd} 5500n {dvdd} 5501n 0 6200n 0 6201n {dvdd} 6900n {dvdd} 6901n 0 7600n 0 7601n {dvdd})
vd1 D1 0 pwl(0n 0 3400n 0 3401n {dvdd} 4100n {dvdd} 4101n 0 4800n 0 4801n {dvdd} 5500n {dvdd} 5501n 0 7600n 0 7601n {dvdd})
vd2 D2 0 pwl(0n 0 3400n 0 3401n {dvdd} 4100n {dvdd} 4101n 0 4800n 0 4801n {dvdd} 5500n {dvdd} 5501n 0 7600n 0 7601n {dvdd})
vd3 D3 0 pwl(0n 0 3400n 0 3401n {dvdd} 4100n {dvdd} 4101n 0 4800n 0 4801n {dvdd} 5500n {dvdd} 5501n 0 7600n 0 7601n {dvdd})
vd4 D4 0 pwl(0n 0 3400n 0 3401n {dvdd} 4100n {dvdd} 4101n 0 4800n 0 4801n {dvdd} 5500n {dvdd} 5501n 0 7600n 0 7601n {dvdd})
vd5 D5 0 pwl(0n 0 4100n 0 4101n {dvdd} 5500n {dvdd} 5501n 0 6900n 0 6901n {dvdd})
vd6 D6 0 pwl(0n 0 4800n 0 4801n {dvdd} 5500n {dvdd} 5501n 0 6900n 0 6901n {dvdd})
vd7 D7 0 pwl(0n 0 4800n 0 4801n {dvdd} 5500n {dvdd} 5501n 0 6900n 0 6901n {dvdd})
vd8 D8 0 pwl(0n 0 4800n 0 4801n {dvdd} 5500n {dvdd} 5501n 0 6900n 0 6901n {dvdd})
vd9 D9 0 pwl(0n 0 5500n 0 5501n {dvdd})

* WAKE
vrst D_RST_N 0 pwl(0 0 100n 0 101n {dvdd})
vpd D_PD 0 pwl(0 {dvdd} 300n {dvdd} 301n 0)

xdut AVDD DVDD 0 VREFIN VCM CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9
+ PD CLK RST_N VOUT READY dac10
cready READY 0 20f

.control
save vout
tran 1n 8300n 0 2n
meas tran v_0 avg v(vout) from=2650n to=2700n
meas tran v_1 avg v(vout) from=3350n to=3400n
meas tran v_31 avg v(vout) from=4050n to=4100n
meas tran v_32 avg v(vout) from=4750n to=4800n
meas tran v_511 avg v(vout) from=5450n to=5500n
meas tran v_512 avg v(vout) from=6150n to=6200n
meas tran v_513 avg v(vout) from=6850n to=6900n
meas tran v_992 avg v(vout) from=7550n to=7600n
meas tran v_1023 avg v(vout) from=8250n to=8300n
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
