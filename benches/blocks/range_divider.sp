range_divider with refp_amp closed round a ladder half: pin currents, noise at VREFP and settling after a RANGE change
.include ../common/supplies.spice

* BIAS AND ENABLES
* The enables and the range select are ideal sources at AVDD level, so every operating point is free of
* the shifter latches.
ven EN 0 {vdd}
ven_b EN_B 0 0
xbias AVDD 0 EN EN_B IREFP IREFN IBUF bias
xdiode_refn IREFN IREFN 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xdiode_buf IBUF IBUF 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

* RANGE SELECT
* Range 1 at DC, range 0 until 2 us in the transient.
vrange RANGE 0 dc {vdd} pwl(0 0 2u 0 2.001u {vdd})
vrange_b RANGE_B 0 dc 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)

* DIVIDER AND VREFP LOOP
* The load is one ladder half (about 3.9 kOhm) with its CB, returned to an ideal VMID.
vpin_refin VREFIN DIVIDER_REFIN 0
vpin_vcm VCM DIVIDER_VCM 0
xdivider AVDD 0 EN EN_B RANGE RANGE_B DIVIDER_REFIN DIVIDER_VCM REFP_INP range_divider
xrefp AVDD 0 EN EN_B IREFP REFP_INP VREFP VREFP refp_amp
rhalf VREFP VMID 3.9k
chalf VREFP VMID 9.9p
vmid VMID 0 1.5

* TAP NOISE
* The kit's res_high_po is noiseless in .noise, so the divider's thermal noise is put back as the Norton
* current of its Thevenin resistance at REFP_INP: gnoise carries 1 uS times the open-circuit noise of
* rnoise, and rnoise is set to 1e12 / Rth once Rth is known. The mux switch between the tap and REFP_INP is
* a few kOhm against 77 kOhm.
gnoise 0 REFP_INP NOISE 0 1e-6
rnoise NOISE 0 1e-12
vnoise_ref NOISE_REF 0 dc 0 ac 1
rnoise_ref NOISE_REF 0 1k

* KLU breaks .noise.
.options sparse
.options rshunt=1e12

.control
* PIN CURRENTS
* The shift of VOUT is taken from the pin voltages: the tap moves by the VCM shift plus a quarter of the
* difference of the two pin shifts, VREFP follows it and VREFN mirrors it about the shifted VCM.
op
let i_refin_ua = 1e6 * i(vpin_refin)
let i_vcm_ua = -1e6 * i(vpin_vcm)
let shift_vcm = v(vcm) - v(vcm_source)
let shift_refin = v(vrefin) - v(refin_source)
let shift_vrefp = shift_vcm + (shift_refin - shift_vcm) / 4
let shift_vrefn = 2 * shift_vcm - shift_vrefp
let vout_shift_mv = 1000 * max(abs(shift_vrefp), abs(shift_vrefn))
let ratio_error_mv = 1000 * (v(refp_inp) - v(vcm) - (v(vrefin) - v(vcm)) / 4)
let r_upper = (v(divider_refin) - v(xdivider.tap)) / i(vpin_refin)
let r_lower = (v(xdivider.tap) - v(divider_vcm)) / i(vpin_refin)
let rth = r_upper * r_lower / (r_upper + r_lower)
let rth_kohm = rth / 1000
let rnoise_value = 1e12 / rth
echo "i_refin_ua = $&i_refin_ua"
echo "i_vcm_ua = $&i_vcm_ua"
echo "vout_shift_mv = $&vout_shift_mv"
echo "ratio_error_mv = $&ratio_error_mv"
echo "rth_kohm = $&rth_kohm"
set rnoise_text = "$&rnoise_value"
let vdd_value = v(avdd)
set vdd_text = "$&vdd_value"

* NOISE AT VREFP
* Integrated from 10 Hz to 100 MHz, beyond the buffer's bandwidth. The divider's share is the root of the
* difference of the squares with and without the tap current. VREFN mirrors the same noise about VCM, so
* VOUT sees at most this much, at either end of the range.
noise v(vrefp) vnoise_ref dec 20 10 100meg
set total_off = "$&onoise_total"
alter rnoise = $rnoise_text
noise v(vrefp) vnoise_ref dec 20 10 100meg
let noise_uv = 1e6 * sqrt(onoise_total^2 - $total_off^2)
echo "noise_uv = $&noise_uv"

* OFF CURRENTS
* Range 0 with the references on, then range 1 with them off.
alter vrange dc = 0
alter vrange_b dc = $vdd_text
op
let i_off_range0_na = 1e9 * max(abs(i(vpin_refin)), abs(i(vpin_vcm)))
echo "i_off_range0_na = $&i_off_range0_na"
alter vrange dc = $vdd_text
alter vrange_b dc = 0
alter ven dc = 0
alter ven_b dc = $vdd_text
op
let i_off_range1_na = 1e9 * max(abs(i(vpin_refin)), abs(i(vpin_vcm)))
echo "i_off_range1_na = $&i_off_range1_na"
alter ven dc = $vdd_text
alter ven_b dc = 0

* SETTLING FROM RANGE 0
* The tap starts at VCM and must come within 0.04 mV of its final value. The final value is held against
* the expected tap, so a tap that never moves fails too.
save v(refp_inp) v(vrefp) v(vrefin) v(vcm)
tran 2n 6u
let final = v(refp_inp)[length(v(refp_inp)) - 1]
let expected = v(vcm)[length(v(vcm)) - 1] + (v(vrefin)[length(v(vrefin)) - 1] - v(vcm)[length(v(vcm)) - 1]) / 4
let error = abs(v(refp_inp) - final)
meas tran t_tap when error=40e-6 cross=last
meas tran t_tap_lsb when error=0.39e-3 cross=last
let error_vrefp = abs(v(vrefp) - v(vrefp)[length(v(vrefp)) - 1])
meas tran t_vrefp when error_vrefp=40e-6 cross=last
let settle_ns = 1e9 * (t_tap - 2e-6)
let settle_lsb_ns = 1e9 * (t_tap_lsb - 2e-6)
let settle_vrefp_ns = 1e9 * (t_vrefp - 2e-6)
if abs(final - expected) > 1e-3
  let settle_ns = 9999
end
echo "settle_ns = $&settle_ns"
echo "settle_lsb_ns = $&settle_lsb_ns"
echo "settle_vrefp_ns = $&settle_vrefp_ns"
.endc
.end
