outbuf input offset in unity gain at 0.7, 1.5 and 2.3 V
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
xbuf AVDD 0 EN EN_B IBUF VCM BUS VOUT VOUT outbuf
cload VOUT 0 5p

.options rshunt=1e12

.control
* A level whose operating point fails keeps the 999 mV that fails its row.
let offset_low_mv = 999
let offset_mid_mv = 999
let offset_high_mv = 999

alter vsource dc = 0.7
op
let offset_low_mv = 1000 * (v(vout) - v(bus))
destroy all

alter vsource dc = 1.5
op
let offset_mid_mv = 1000 * (v(vout) - v(bus))
destroy all

alter vsource dc = 2.3
op
let offset_high_mv = 1000 * (v(vout) - v(bus))

echo "offset_low_mv = $&offset_low_mv"
echo "offset_mid_mv = $&offset_mid_mv"
echo "offset_high_mv = $&offset_high_mv"
.endc
.end
