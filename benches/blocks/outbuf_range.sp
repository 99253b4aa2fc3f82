outbuf in range 1, the NMOS pair alone: transconductance, loop gain into 5 pF and DC transfer from 1.3 to 1.7 V
.include ../common/supplies.spice

* BIAS
* The enables are ideal sources at AVDD level. With the shifter's latch in the deck, one point of the DC
* sweep at tt (1.575 V) settled 0.74 mV off its neighbours under KLU.
ven EN 0 {vdd}
ven_b EN_B 0 0
xbias AVDD 0 EN EN_B IREFP IREFN IBUF bias
xdiode_refp IREFP IREFP 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xdiode_refn IREFN IREFN 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

* RANGE SELECT
vrange RANGE 0 {vdd}
vrange_b RANGE_B 0 0

* BUS
vsource SOURCE 0 dc 1.5
rsource SOURCE BUS 5k
cbus BUS 0 1.2p

xbuf AVDD 0 EN EN_B RANGE RANGE_B IBUF VCM BUS INN VOUT outbuf
cload VOUT 0 5p

* LOOP BREAK
* The inductor closes the loop at DC, so the operating points and the DC sweep are in unity gain.
lbreak VOUT INN 1e6
cinject INN INJECT 1
vinject INJECT 0 dc 0 ac 1

.options rshunt=1e12

.control
* PAIR TRANSCONDUCTANCE AND LOOP GAIN
* The pair's transconductance is the differential current in its degeneration resistors per volt at INN,
* read at 1 kHz. The resistors' value cancels in the ratio of two levels, so the bench prints it in uS
* for the nominal 2.64 kOhm.
set levels = ( 1.3 1.4 1.5 1.6 1.7 )
let pm_low = 999
foreach level $levels
  alter vsource dc = $level
  ac dec 40 1k 1g
  let gain = -v(vout) / v(inn)
  let gain_db = db(gain)
  let phase = 180 / pi * cph(gain)
  let ugf = -1
  let pm = -999
  meas ac ugf when gain_db=0 fall=1
  if ugf > 0
    meas ac phase_ugf find phase at=ugf
    let pm = 180 + phase_ugf
  end
  let gm_us = 1e6 * abs(v(xbuf.sn1)[0] - v(xbuf.sn2)[0]) / abs(v(inn)[0]) / 2640
  let ugf_mhz = ugf / 1e6
  if pm < pm_low
    let pm_low = pm
  end
  set gm_$level = "$&gm_us"
  set ugf_$level = "$&ugf_mhz"
  set pm_$level = "$&pm"
  set pm_low_text = "$&pm_low"
  echo "level $level V: gm $&gm_us uS, ugf $&ugf_mhz MHz, margin $&pm deg"
end
let gm_ratio = $gm_1.3 / $gm_1.5
let gbw_ratio = $ugf_1.3 / $ugf_1.5
echo "gm_1v3_us = $gm_1.3"
echo "gm_1v5_us = $gm_1.5"
echo "gm_ratio = $&gm_ratio"
echo "ugf_1v3_mhz = $ugf_1.3"
echo "ugf_1v5_mhz = $ugf_1.5"
echo "gbw_ratio = $&gbw_ratio"
echo "pm_1v3_deg = $pm_1.3"
echo "pm_1v5_deg = $pm_1.5"
echo "pm_1v7_deg = $pm_1.7"
echo "pm_deg = $pm_low_text"

* DC TRANSFER
* Error after the endpoint line over the range-1 span, in range-1 LSB (0.390625 mV).
dc vsource 1.3 1.7 0.005
let error = v(vout) - v(bus)
let lsb = 0.4 / 1024
let points = length(error)
let last = points - 1
let slope = (error[last] - error[0]) / (v(bus)[last] - v(bus)[0])
let residual = error - error[0] - slope * (v(bus) - v(bus)[0])
let bend_lsb = (vecmax(residual) - vecmin(residual)) / lsb
if points < 81
  let bend_lsb = 999
end
let offset_1v3_mv = 1000 * error[0]
let offset_1v7_mv = 1000 * error[last]
echo "bend_lsb = $&bend_lsb"
echo "offset_1v3_mv = $&offset_1v3_mv"
echo "offset_1v7_mv = $&offset_1v7_mv"
.endc
.end
