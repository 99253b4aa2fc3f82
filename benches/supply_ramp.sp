supply_ramp: AVDD ramp with DVDD at 0 V, then DVDD up in power-down, then DVDD lost on an awake macro
.include ../spice/dac10.spice

* SUPPLIES
* AVDD ramps to the top of its range in 10 us at every corner, where the shifter latches are strongest.
* DVDD follows from 12 us, RST_N is released and PD falls once it is up, and DVDD is lost again at 16.2 us
* with AVDD still up.
vavdd AVDD 0 pwl(0 0 10u 3.6)
vdvdd DVDD 0 pwl(0 0 12u 0 13u {dvdd} 16.2u {dvdd} 16.4u 0)
vdrive DRIVE 0 pwl(0 0 12u 0 13u {dvdd} 16.2u {dvdd} 16.4u 0)

* BENCH REFERENCES
vrefin_source REFIN_SOURCE 0 2.3
rrefin REFIN_SOURCE VREFIN 100
crefin VREFIN 0 100p
vvcm_source VCM_SOURCE 0 1.5
rvcm VCM_SOURCE VCM 100
cvcm VCM 0 100p

* DIGITAL INPUTS
* Every input comes from a kit buffer on the bench's own copy of DVDD, so it is low while DVDD is absent.
* The clock runs for 160 cycles from 13 us, to the loss of DVDD.
vclock D_CLK 0 pulse(0 {dvdd} 13.005u 1n 1n 9n 20n 160)
rclock D_CLK G_CLK 1k
xclock G_CLK 0 0 DRIVE DRIVE CLK sky130_fd_sc_hd__clkbuf_2
vrst D_RST_N 0 pwl(0 0 13.2u 0 13.201u {dvdd})
rrst D_RST_N G_RST_N 1k
xrst G_RST_N 0 0 DRIVE DRIVE RST_N sky130_fd_sc_hd__buf_2
vpd D_PD 0 pwl(0 {dvdd} 13.5u {dvdd} 13.501u 0)
rpd D_PD G_PD 1k
xpd G_PD 0 0 DRIVE DRIVE PD sky130_fd_sc_hd__buf_2

* CODE 0, THEN 512 ONCE PD HAS FALLEN
* A code shifter that flips draws a crowbar pulse of about 0.2 mA for 30 ns, which is switching and not
* power-down current, so the code holds still until the macro is awake.
vlow D_LOW 0 0
rlow D_LOW G_LOW 1k
xlow G_LOW 0 0 DRIVE DRIVE CODE_LOW sky130_fd_sc_hd__buf_2
vhigh D_HIGH 0 pwl(0 0 13.6u 0 13.601u {dvdd})
rhigh D_HIGH G_HIGH 1k
xhigh G_HIGH 0 0 DRIVE DRIVE CODE9 sky130_fd_sc_hd__buf_2
xrange G_HIGH 0 0 DRIVE DRIVE RANGE_HIGH sky130_fd_sc_hd__buf_2

xdut AVDD DVDD 0 VREFIN VCM CODE_LOW CODE_LOW CODE_LOW CODE_LOW CODE_LOW CODE_LOW CODE_LOW CODE_LOW CODE_LOW CODE9
+ RANGE_HIGH PD CLK RST_N VOUT READY dac10
cready READY 0 20f
cload VOUT 0 5p

.control
save avdd vout i(vavdd) i(vdvdd)
save xdut.xana.enb_bias xdut.xana.enb_ref xdut.xana.enb_buf
save xdut.xana.enb_bias_b xdut.xana.enb_ref_b xdut.xana.enb_buf_b
save xdut.xana.range xdut.xana.range_b
tran 1n 17.4u 0 20n

* ENABLES WHILE POWERED DOWN
* Each enable counts by how far it has left its disabled rail: OUT from VSS and OUT_B from AVDD.
* Below about 1.1 V of AVDD no shifter device conducts and OUT sits near AVDD/2, so the window opens
* at AVDD = 1.5 V and the level below it is printed on its own.
let up1 = v(xdut.xana.enb_bias)
let up2 = v(xdut.xana.enb_ref)
let up3 = v(xdut.xana.enb_buf)
let up4 = v(avdd) - v(xdut.xana.enb_bias_b)
let up5 = v(avdd) - v(xdut.xana.enb_ref_b)
let up6 = v(avdd) - v(xdut.xana.enb_buf_b)
let up7 = v(xdut.xana.range)
let up8 = v(avdd) - v(xdut.xana.range_b)
meas tran t_valid when v(avdd)=1.5 rise=1
meas tran enable1 max up1 from=t_valid to=13.5u
meas tran enable2 max up2 from=t_valid to=13.5u
meas tran enable3 max up3 from=t_valid to=13.5u
meas tran enable4 max up4 from=t_valid to=13.5u
meas tran enable5 max up5 from=t_valid to=13.5u
meas tran enable6 max up6 from=t_valid to=13.5u
meas tran enable7 max up7 from=t_valid to=13.5u
meas tran enable8 max up8 from=t_valid to=13.5u
let enables = vector(8)
let enables[0] = enable1
let enables[1] = enable2
let enables[2] = enable3
let enables[3] = enable4
let enables[4] = enable5
let enables[5] = enable6
let enables[6] = enable7
let enables[7] = enable8
* A level a few uV past its rail reads as zero, since a negative figure can't meet a lone maximum.
let enable_max = vecmax(enables)
let enable_max_v = (enable_max + abs(enable_max))/2
echo "enable_max_v = $&enable_max_v"
meas tran early1 max up1 from=0 to=t_valid
meas tran early2 max up2 from=0 to=t_valid
meas tran early3 max up3 from=0 to=t_valid
let early = vector(3)
let early[0] = early1
let early[1] = early2
let early[2] = early3
let enable_low_avdd_v = vecmax(early)
echo "enable_low_avdd_v = $&enable_low_avdd_v"

* AVDD CURRENT AND VOUT WHILE POWERED DOWN
* The ramp charges the macro's capacitance, so the current is taken from 0.5 us after it ends.
let iavdd = -i(vavdd)
meas tran iavdd_ramp max iavdd from=0 to=10u
meas tran iavdd_pd max iavdd from=10.5u to=13.5u
meas tran vout_pd max v(vout) from=0 to=13.5u
let iavdd_ramp_ua = 1e6*iavdd_ramp
let iavdd_max_ua = 1e6*iavdd_pd
let vout_max_mv = 1e3*(vout_pd + abs(vout_pd))/2
echo "iavdd_ramp_ua = $&iavdd_ramp_ua"
echo "iavdd_max_ua = $&iavdd_max_ua"
echo "vout_max_mv = $&vout_max_mv"

* AWAKE, THEN DVDD LOST
* The enable shifters hold their state with DVDD at 0 V, so the macro stays awake.
meas tran awake_i avg iavdd from=16u to=16.2u
meas tran awake_v avg v(vout) from=16u to=16.2u
meas tran lost_i avg iavdd from=17.2u to=17.4u
meas tran lost_v avg v(vout) from=17.2u to=17.4u
meas tran lost_enable min v(xdut.xana.enb_bias) from=17.2u to=17.4u
let awake_iavdd_ma = 1e3*awake_i
let dvdd_lost_iavdd_ma = 1e3*lost_i
let dvdd_lost_enable_bias_v = lost_enable
echo "awake_iavdd_ma = $&awake_iavdd_ma"
echo "awake_vout_v = $&awake_v"
echo "dvdd_lost_iavdd_ma = $&dvdd_lost_iavdd_ma"
echo "dvdd_lost_vout_v = $&lost_v"
echo "dvdd_lost_enable_bias_v = $&dvdd_lost_enable_bias_v"
.endc
.end
