level_shift delay and power-up with DVDD at 0
.include ../../build/xschem/level_shift.spice

* FAST RAMP AND DELAY
* AVDD ramps in 1 us with DVDD at 0, DVDD ramps with IN low, then IN is pulsed.
vavdda avdda 0 pwl(0 0 1u {vdd})
vdvdda dvdda 0 pwl(0 0 2u 0 3u {dvdd})
vina ina_src 0 pwl(0 0 4u 0 4.001u {dvdd} 4.2u {dvdd} 4.201u 0)
xdrv ina_src 0 0 dvdda dvdda ina sky130_fd_sc_hd__buf_1
xa avdda dvdda 0 ina outa outba level_shift
ca1 outa 0 50f
ca2 outba 0 50f

* SLOW RAMP
vavddb avddb 0 pwl(0 0 20u {vdd})
vdvddb dvddb 0 pwl(0 0 21u 0 22u {dvdd})
vinb inb_src 0 0
xdrvb inb_src 0 0 dvddb dvddb inb sky130_fd_sc_hd__buf_1
xb avddb dvddb 0 inb outb outbb level_shift
cb1 outb 0 50f
cb2 outbb 0 50f

.control

save v(avdda) v(dvdda) v(ina) v(outa) v(outba) v(outb) v(outbb) i(vavdda) i(vina)
tran 1n 23u

* POWER-UP STATE
meas tran in_high find v(ina) at=4.15u
meas tran out_high find v(outa) at=4.15u
meas tran out_dvdd0 find v(outa) at=1.9u
meas tran outb_dvdd0 find v(outba) at=1.9u
meas tran out_dvdd_up find v(outa) at=3.9u
meas tran outb_dvdd_up find v(outba) at=3.9u
meas tran out_dvdd0_slow find v(outb) at=20.9u
meas tran outb_dvdd0_slow find v(outbb) at=20.9u
meas tran out_dvdd_up_slow find v(outb) at=22.9u
meas tran outb_dvdd_up_slow find v(outbb) at=22.9u

* DELAY
meas tran avdd find v(avdda) at=3.9u
meas tran dvdd find v(dvdda) at=3.9u
let ahalf = avdd/2
let dhalf = dvdd/2
meas tran t_in_rise when v(ina)=dhalf rise=1 from=3.9u
meas tran t_in_fall when v(ina)=dhalf fall=1 from=4.1u
meas tran t_out_rise when v(outa)=ahalf rise=1 from=3.9u
meas tran t_outb_fall when v(outba)=ahalf fall=1 from=3.9u
meas tran t_out_fall when v(outa)=ahalf fall=1 from=4.1u
meas tran t_outb_rise when v(outba)=ahalf rise=1 from=4.1u
let delay_out_rise = (t_out_rise - t_in_rise)*1e9
let delay_outb_fall = (t_outb_fall - t_in_rise)*1e9
let delay_out_fall = (t_out_fall - t_in_fall)*1e9
let delay_outb_rise = (t_outb_rise - t_in_fall)*1e9
echo "delay_out_rise_ns = $&delay_out_rise"
echo "delay_outb_fall_ns = $&delay_outb_fall"
echo "delay_out_fall_ns = $&delay_out_fall"
echo "delay_outb_rise_ns = $&delay_outb_rise"
meas tran out_high find v(outa) at=4.19u
meas tran outb_low find v(outba) at=4.19u

* STATIC CURRENT
meas tran i_low avg i(vavdda) from=3.8u to=3.9u
meas tran i_high avg i(vavdda) from=4.15u to=4.19u
let iq_in_low = 1e9*abs(i_low)
let iq_in_high = 1e9*abs(i_high)
echo "iq_avdd_in_low_na = $&iq_in_low"
echo "iq_avdd_in_high_na = $&iq_in_high"
.endc
.end
