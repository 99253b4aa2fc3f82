supply: AVDD plus DVDD current at code 512, awake and in power-down, clock running
.include ../spice/dac10.spice
.include common/macro_bench.spice
.include common/control_drivers.spice

* CODE 512
vd0 D0 0 0
vd1 D1 0 0
vd2 D2 0 0
vd3 D3 0 0
vd4 D4 0 0
vd5 D5 0 0
vd6 D6 0 0
vd7 D7 0 0
vd8 D8 0 0
vd9 D9 0 {dvdd}

* WAKE FROM 100 NS, THEN POWER-DOWN AT 2.5 US
vrst D_RST_N 0 pwl(0 0 50n 0 51n {dvdd})
vpd D_PD 0 pwl(0 {dvdd} 100n {dvdd} 101n 0 2.5u 0 2.501u {dvdd})

.param range=0
vrange D_RANGE 0 {dvdd * range}

xdut AVDD DVDD 0 VREFIN VCM CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9
+ RANGE PD CLK RST_N VOUT READY dac10
cready READY 0 20f

* INTEGRATION
* Gear integration, as in the wake bench, so that the sequencer's kit cells count right (benches/wake.sp).
.options method=gear

.control
save i(vavdd) i(vdvdd)
tran 1n 4.0u 0 2n
wrdata supply.txt i(vavdd) i(vdvdd)
let idd = -(i(vavdd) + i(vdvdd))
meas tran idd_active avg idd from=2.0u to=2.4u
meas tran idd_pd avg idd from=3.7u to=4.0u
let active_ma = 1000 * idd_active
let pd_ua = 1e6 * idd_pd
echo "idd_active_ma = $&active_ma"
echo "idd_pd_ua = $&pd_ua"
.endc
.end
