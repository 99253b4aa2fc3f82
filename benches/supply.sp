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

* WAKE, THEN POWER-DOWN AT 2.7 US
vrst D_RST_N 0 pwl(0 0 100n 0 101n {dvdd})
vpd D_PD 0 pwl(0 {dvdd} 300n {dvdd} 301n 0 2.7u 0 2.701u {dvdd})

xdut AVDD DVDD 0 VREFIN VCM CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9
+ PD CLK RST_N VOUT READY dac10
cready READY 0 20f

.control
save i(vavdd) i(vdvdd)
tran 1n 4.2u 0 2n
wrdata supply.txt i(vavdd) i(vdvdd)
let idd = -(i(vavdd) + i(vdvdd))
meas tran idd_active avg idd from=2.2u to=2.6u
meas tran idd_pd avg idd from=3.9u to=4.2u
let active_ma = 1000 * idd_active
let pd_ua = 1e6 * idd_pd
echo "idd_active_ma = $&active_ma"
echo "idd_pd_ua = $&pd_ua"
.endc
.end
