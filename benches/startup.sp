bias start-up from enable and from an AVDD ramp
.include ../build/xschem/bias.spice
.include ../build/xschem/level_shift.spice

.subckt amp_inputs IREFP IREFN IBUF VSS
vrefp IREFP drefp 0
vrefn IREFN drefn 0
vbuf IBUF dbuf 0
xdrefp drefp drefp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xdrefn drefn drefn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xdbuf dbuf dbuf VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
.ends

vdvdd dvdd 0 {dvdd}

* EXPECTED CURRENT
* A copy of R1 at its operating level and the die temperature give the beta-multiplier current
* that each output should carry, so a bias that never starts can't pass.
vrsense rsense 0 0.5
xrsense 0 rsense 0 sky130_fd_pr__res_high_po W=1.41 L=230.35
btemper temper 0 v = temper

* ENABLE EDGE WITH AVDD UP
* Enabled at 300 ns, disabled at 1.5 us and enabled again at 3 us.
vavdda avdda 0 {vdd}
vena ena_src 0 pwl(0 0 300n 0 301n {dvdd} 1.5u {dvdd} 1.501u 0 3u 0 3.001u {dvdd})
rena ena_src ena 2k
xlsa avdda dvdd 0 ena en_a en_b_a level_shift
xbiasa avdda 0 en_a en_b_a irefp_a irefn_a ibuf_a bias
xloada irefp_a irefn_a ibuf_a 0 amp_inputs

* 1 US AVDD RAMP WITH THE ENABLE HIGH
vavddb avddb 0 pwl(0 0 1u {vdd})
venb enb_src 0 {dvdd}
renb enb_src enb 2k
xlsb avddb dvdd 0 enb en_b en_b_b level_shift
xbiasb avddb 0 en_b en_b_b irefp_b irefn_b ibuf_b bias
xloadb irefp_b irefn_b ibuf_b 0 amp_inputs

* 20 US AVDD RAMP WITH THE ENABLE HIGH
vavddc avddc 0 pwl(0 0 20u {vdd})
venc enc_src 0 {dvdd}
renc enc_src enc 2k
xlsc avddc dvdd 0 enc en_c en_b_c level_shift
xbiasc avddc 0 en_c en_b_c irefp_c irefn_c ibuf_c bias
xloadc irefp_c irefn_c ibuf_c 0 amp_inputs

.control
save v(ena) v(avdda) v(xbiasa.kick) v(xbiasb.kick) v(xbiasc.kick) v(avddb) v(avddc)
save i(vavdda) i(vavddb) i(vavddc)
save i(v.xloada.vrefp) i(v.xloada.vrefn) i(v.xloada.vbuf)
save i(v.xloadb.vrefp) i(v.xloadb.vrefn) i(v.xloadb.vbuf)
save i(v.xloadc.vrefp) i(v.xloadc.vrefn) i(v.xloadc.vbuf)
save i(vrsense) v(rsense) v(temper)
tran 1n 21u

* EXPECTED CURRENT
* Each output mirror carries 2 x 2/(un Cox (W/L)1 R1^2) (1 - 1/sqrt(4))^2 = 4/(un Cox R1^2). The
* effective un Cox, 140.5 uA/V2 at 27 C and falling as T^-1.3, is fitted to this bias at tt and holds
* within 5 % at the corners and crossings, so a current more than 20 % from it fails the start-up figure.
meas tran r1_ohm find v(rsense) at=21u
meas tran r1_amp find i(vrsense) at=21u
let r1_ohm = abs(r1_ohm/r1_amp)
meas tran die_c find v(temper) at=21u
let un_cox = 140.5e-6*((die_c + 273.15)/300.15)^(-1.3)
let iexp = 4/(un_cox*r1_ohm^2)
let iexp_ua = 1e6*iexp
echo "iexp_ua = $&iexp_ua"

* FINAL CURRENTS
meas tran irefp_a find i(v.xloada.vrefp) at=21u
meas tran irefn_a find i(v.xloada.vrefn) at=21u
meas tran ibuf_a find i(v.xloada.vbuf) at=21u
meas tran irefp_b find i(v.xloadb.vrefp) at=21u
meas tran irefn_b find i(v.xloadb.vrefn) at=21u
meas tran ibuf_b find i(v.xloadb.vbuf) at=21u
meas tran irefp_c find i(v.xloadc.vrefp) at=21u
meas tran irefn_c find i(v.xloadc.vrefn) at=21u
meas tran ibuf_c find i(v.xloadc.vbuf) at=21u
meas tran iavdd_on find i(vavdda) at=21u
meas tran iavdd_off avg i(vavdda) from=200n to=290n
meas tran iout_off avg i(v.xloada.vrefp) from=200n to=290n
let irefp_ua = 1e6*irefp_a
let irefn_ua = 1e6*irefn_a
let ibuf_ua = 1e6*ibuf_a
let iavdd_ua = -1e6*iavdd_on
let iavdd_off_na = 1e9*abs(iavdd_off)
let irefp_off_na = 1e9*abs(iout_off)
echo "irefp_ua = $&irefp_ua"
echo "irefn_ua = $&irefn_ua"
echo "ibuf_ua = $&ibuf_ua"
echo "iavdd_ua = $&iavdd_ua"
echo "iavdd_off_na = $&iavdd_off_na"
echo "irefp_off_na = $&irefp_off_na"

* FINAL CURRENTS AGAINST THE EXPECTED ONE
let finals = vector(9)
let finals[0] = irefp_a
let finals[1] = irefn_a
let finals[2] = ibuf_a
let finals[3] = irefp_b
let finals[4] = irefn_b
let finals[5] = ibuf_b
let finals[6] = irefp_c
let finals[7] = irefn_c
let finals[8] = ibuf_c
let deviation = 100*abs(finals/iexp - 1)
let ibias_error_pct = vecmax(deviation)
echo "ibias_error_pct = $&ibias_error_pct"

* START FROM THE ENABLE EDGE
let e1 = abs(i(v.xloada.vrefp)/irefp_a - 1)
let e2 = abs(i(v.xloada.vrefn)/irefn_a - 1)
let e3 = abs(i(v.xloada.vbuf)/ibuf_a - 1)
let e12 = (e1 + e2 + abs(e1 - e2))/2
let err_a = (e12 + e3 + abs(e12 - e3))/2
meas tran dhalf find v(ena) at=21u
let dhalf = dhalf/2
meas tran t_edge when v(ena)=dhalf rise=1
meas tran t_settle_a when err_a=0.05 cross=last from=300n to=1.5u
let x1 = abs(i(v.xloada.vrefp)/iexp - 1)
let x2 = abs(i(v.xloada.vrefn)/iexp - 1)
let x3 = abs(i(v.xloada.vbuf)/iexp - 1)
let x12 = (x1 + x2 + abs(x1 - x2))/2
let off_a = (x12 + x3 + abs(x12 - x3))/2
meas tran t_band_a when off_a=0.2 cross=last from=300n to=1.5u
let t_a = (t_settle_a + t_band_a + abs(t_settle_a - t_band_a))/2
let t_start_ns = 1e9*(t_a - t_edge)
echo "t_start_ns = $&t_start_ns"

* DISABLE AND RESTART
meas tran iavdd_redis avg i(vavdda) from=2.8u to=2.99u
meas tran t_edge_again when v(ena)=dhalf rise=2
meas tran t_settle_again when err_a=0.05 cross=last from=3u to=21u
meas tran t_band_again when off_a=0.2 cross=last from=3u to=21u
let t_again = (t_settle_again + t_band_again + abs(t_settle_again - t_band_again))/2
let iavdd_redisabled_na = 1e9*abs(iavdd_redis)
let t_restart_ns = 1e9*(t_again - t_edge_again)
echo "iavdd_redisabled_na = $&iavdd_redisabled_na"
echo "t_restart_ns = $&t_restart_ns"

* START FROM THE END OF THE 1 US RAMP
let e1 = abs(i(v.xloadb.vrefp)/irefp_b - 1)
let e2 = abs(i(v.xloadb.vrefn)/irefn_b - 1)
let e3 = abs(i(v.xloadb.vbuf)/ibuf_b - 1)
let e12 = (e1 + e2 + abs(e1 - e2))/2
let err_b = (e12 + e3 + abs(e12 - e3))/2
meas tran t_settle_b when err_b=0.05 cross=last
let x1 = abs(i(v.xloadb.vrefp)/iexp - 1)
let x2 = abs(i(v.xloadb.vrefn)/iexp - 1)
let x3 = abs(i(v.xloadb.vbuf)/iexp - 1)
let x12 = (x1 + x2 + abs(x1 - x2))/2
let off_b = (x12 + x3 + abs(x12 - x3))/2
meas tran t_band_b when off_b=0.2 cross=last
let t_b = (t_settle_b + t_band_b + abs(t_settle_b - t_band_b))/2
let t_after = 1e9*(t_b - 1u)
let t_start_ns = (t_after + abs(t_after))/2
echo "t_start_ns = $&t_start_ns"

* START FROM THE END OF THE 20 US RAMP
let e1 = abs(i(v.xloadc.vrefp)/irefp_c - 1)
let e2 = abs(i(v.xloadc.vrefn)/irefn_c - 1)
let e3 = abs(i(v.xloadc.vbuf)/ibuf_c - 1)
let e12 = (e1 + e2 + abs(e1 - e2))/2
let err_c = (e12 + e3 + abs(e12 - e3))/2
meas tran t_settle_c when err_c=0.05 cross=last
let x1 = abs(i(v.xloadc.vrefp)/iexp - 1)
let x2 = abs(i(v.xloadc.vrefn)/iexp - 1)
let x3 = abs(i(v.xloadc.vbuf)/iexp - 1)
let x12 = (x1 + x2 + abs(x1 - x2))/2
let off_c = (x12 + x3 + abs(x12 - x3))/2
meas tran t_band_c when off_c=0.2 cross=last
let t_c = (t_settle_c + t_band_c + abs(t_settle_c - t_band_c))/2
let t_after = 1e9*(t_c - 20u)
let t_start_slow_ramp_ns = (t_after + abs(t_after))/2
echo "t_start_slow_ramp_ns = $&t_start_slow_ramp_ns"

* START-UP LEG OFF
meas tran kick_a find v(xbiasa.kick) at=21u
meas tran kick_b find v(xbiasb.kick) at=21u
meas tran kick_c find v(xbiasc.kick) at=21u
meas tran vsup find v(avdda) at=21u
let kick_margin_mv = 1e3*(vsup - (kick_a + kick_b + kick_c)/3)
echo "kick_margin_mv = $&kick_margin_mv"
.endc
.end
