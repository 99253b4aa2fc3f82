range_change: RANGE changed on an awake macro at code 557, with the sequencer, then power-down
.include ../spice/dac10.spice
.include common/macro_bench.spice
.include common/control_drivers.spice

* CODE 557
.param code=557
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

* WAKE, RANGE CHANGE, POWER-DOWN
* The macro wakes from PD at 100 ns in the range that direction does not name, RANGE changes to it at
* 2.0 us, 250 ns after READY, and the change has 2 us to settle. Direction 1 then takes PD high at
* 4.1 us with RANGE still high, and the power-down current is taken from 1.2 us later, as the supply
* bench takes it.
.param direction=1
.param change=2.0u pd_at={direction > 0.5 ? 4.1u : 10u} tstop={direction > 0.5 ? 5.65u : 4.1u}
vrst D_RST_N 0 pwl(0 0 50n 0 51n {dvdd})
vpd D_PD 0 pwl(0 {dvdd} 100n {dvdd} 101n 0 {pd_at} 0 {pd_at + 1n} {dvdd})
vrange D_RANGE 0 pwl(0 {dvdd * (1 - direction)} {change} {dvdd * (1 - direction)} {change + 1n} {dvdd * direction})

xdut AVDD DVDD 0 VREFIN VCM CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9
+ RANGE PD CLK RST_N VOUT READY dac10
cready READY 0 20f

* INTEGRATION
* Gear integration, as in the wake bench, so that the sequencer's kit cells count right.
.options method=gear
.tran 1n {tstop} 0 5n

.control
set wr_vecnames
set wr_singlescale
save vout pd ready range code_value xdut.en_range i(vavdd) i(vdvdd)
run
wrdata range_change.txt v(vout) v(pd) v(ready) v(range) v(code_value) v(xdut.en_range) i(vavdd) i(vdvdd)
.endc
.end
