stab_refn: loop gain of the VREFN amplifier, broken at the refn_amp inverting input
.include ../spice/ladder_array.spice
.include common/supplies.spice
.include common/reference_loop.spice

.param range=0
vrange RANGE_SELECT 0 {dvdd * range}
xloop AVDD DVDD 0 VREFIN VCM RANGE_SELECT VREFP VREFP INN VMID VREFN VOUT reference_loop
cload VOUT 0 5p

* LOOP BREAK
* The inductor closes the loop at DC and opens it for the AC run; the injection reaches the gate alone.
lbreak VMID INN 1e6
cinject INN INJECT 1
vinject INJECT 0 dc 0 ac 1

* Every node gets 1 TOhm to ground: the floating inner nodes of the off stacks in the shifters and
* decoders otherwise defeat Newton at every DC point, and 1 TOhm moves no figure here.
.options rshunt=1e12

.control
ac dec 40 100 1g
let gain = -v(VMID) / v(inn)
let gain_db = db(gain)
let phase = 180 / pi * cph(gain)
meas ac ugf when gain_db=0 fall=1
meas ac phase_ugf find phase at=ugf
let pm = 180 + phase_ugf
let ugf_mhz = ugf / 1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
