outbuf DC transfer in unity gain, input swept from 0.7 to 2.3 V in 10 mV steps
.include ../common/supplies.spice

* BIAS
xlsen AVDD DVDD 0 DVDD EN EN_B level_shift
xbias AVDD 0 EN EN_B IREFP IREFN IBUF bias
xdiode_refp IREFP IREFP 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xdiode_refn IREFN IREFN 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

* BUFFER
vsource SOURCE 0 dc 1.5
rsource SOURCE BUS 5k
cbus BUS 0 1.2p
xbuf AVDD 0 EN EN_B 0 AVDD IBUF VCM BUS VOUT VOUT outbuf
cload VOUT 0 5p

.options rshunt=1e12

.control
set wr_vecnames
set wr_singlescale
dc vsource 0.7 2.3 0.01
let error = v(vout) - v(bus)
wrdata transfer.txt v(bus) error

* ENDPOINT LINE
* A sweep cut short leaves fewer than 161 points and prints a step of 999 LSB.
let lsb = 1.6 / 1024
let points = length(error)
let last = points - 1
let slope = (error[last] - error[0]) / (v(bus)[last] - v(bus)[0])
let residual = error - error[0] - slope * (v(bus) - v(bus)[0])
let step_lsb = (vecmax(residual) - vecmin(residual)) / lsb
if points < 161
  let step_lsb = 999
end
let offset_low_mv = 1000 * error[0]
let offset_mid_mv = 1000 * error[80]
let offset_high_mv = 1000 * error[last]
let residual_max_lsb = vecmax(residual) / lsb
let residual_min_lsb = vecmin(residual) / lsb
echo "step_lsb = $&step_lsb"
echo "residual_max_lsb = $&residual_max_lsb"
echo "residual_min_lsb = $&residual_min_lsb"
echo "offset_low_mv = $&offset_low_mv"
echo "offset_mid_mv = $&offset_mid_mv"
echo "offset_high_mv = $&offset_high_mv"
echo "transfer_points = $&points"
.endc
.end
