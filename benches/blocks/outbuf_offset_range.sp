outbuf input offset in unity gain in the second range, 1.3 to 1.7 V
.include ../common/supplies.spice

* BIAS
xlsen AVDD DVDD 0 DVDD EN EN_B level_shift
xbias AVDD 0 EN EN_B IREFP IREFN IBUF bias
xdiode_refp IREFP IREFP 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xdiode_refn IREFN IREFN 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

* BUFFER
* The instances are those of outbuf_offset.sp, in the same order, so that sample k draws the same devices
* there and here. RANGE is high, so the buffer runs on its NMOS pair with the whole tail.
vsource SOURCE 0 dc 1.5
rsource SOURCE BUS 5k
cbus BUS 0 1.2p
xbuf AVDD 0 EN EN_B AVDD 0 IBUF VCM BUS VOUT VOUT outbuf
cload VOUT 0 5p

.options rshunt=1e12

.control
* A level whose operating point fails keeps the 999 mV that marks it.
let offset_low_mv = 999
let offset_mid_mv = 999
let offset_high_mv = 999

alter vsource dc = 1.3
op
let offset_low_mv = 1000 * (v(vout) - v(bus))
destroy all

alter vsource dc = 1.5
op
let offset_mid_mv = 1000 * (v(vout) - v(bus))
destroy all

alter vsource dc = 1.7
op
let offset_high_mv = 1000 * (v(vout) - v(bus))

echo "offset_low_mv = $&offset_low_mv"
echo "offset_mid_mv = $&offset_mid_mv"
echo "offset_high_mv = $&offset_high_mv"

* SHAPE
* The offset every 12.5 mV from 1.3 to 1.7 V, the levels of the second range's 33 INL boundaries.
destroy all
dc vsource 1.3 1.7 0.0125
let shape = 1000 * (v(vout) - v(bus))
let shape_0 = shape[0]
echo "shape_0_mv = $&shape_0"
let shape_1 = shape[1]
echo "shape_1_mv = $&shape_1"
let shape_2 = shape[2]
echo "shape_2_mv = $&shape_2"
let shape_3 = shape[3]
echo "shape_3_mv = $&shape_3"
let shape_4 = shape[4]
echo "shape_4_mv = $&shape_4"
let shape_5 = shape[5]
echo "shape_5_mv = $&shape_5"
let shape_6 = shape[6]
echo "shape_6_mv = $&shape_6"
let shape_7 = shape[7]
echo "shape_7_mv = $&shape_7"
let shape_8 = shape[8]
echo "shape_8_mv = $&shape_8"
let shape_9 = shape[9]
echo "shape_9_mv = $&shape_9"
let shape_10 = shape[10]
echo "shape_10_mv = $&shape_10"
let shape_11 = shape[11]
echo "shape_11_mv = $&shape_11"
let shape_12 = shape[12]
echo "shape_12_mv = $&shape_12"
let shape_13 = shape[13]
echo "shape_13_mv = $&shape_13"
let shape_14 = shape[14]
echo "shape_14_mv = $&shape_14"
let shape_15 = shape[15]
echo "shape_15_mv = $&shape_15"
let shape_16 = shape[16]
echo "shape_16_mv = $&shape_16"
let shape_17 = shape[17]
echo "shape_17_mv = $&shape_17"
let shape_18 = shape[18]
echo "shape_18_mv = $&shape_18"
let shape_19 = shape[19]
echo "shape_19_mv = $&shape_19"
let shape_20 = shape[20]
echo "shape_20_mv = $&shape_20"
let shape_21 = shape[21]
echo "shape_21_mv = $&shape_21"
let shape_22 = shape[22]
echo "shape_22_mv = $&shape_22"
let shape_23 = shape[23]
echo "shape_23_mv = $&shape_23"
let shape_24 = shape[24]
echo "shape_24_mv = $&shape_24"
let shape_25 = shape[25]
echo "shape_25_mv = $&shape_25"
let shape_26 = shape[26]
echo "shape_26_mv = $&shape_26"
let shape_27 = shape[27]
echo "shape_27_mv = $&shape_27"
let shape_28 = shape[28]
echo "shape_28_mv = $&shape_28"
let shape_29 = shape[29]
echo "shape_29_mv = $&shape_29"
let shape_30 = shape[30]
echo "shape_30_mv = $&shape_30"
let shape_31 = shape[31]
echo "shape_31_mv = $&shape_31"
let shape_32 = shape[32]
echo "shape_32_mv = $&shape_32"
.endc
.end
