stab_buf: loop gain of the output buffer into 5 pF, input swept from 0.7 to 2.3 V in 50 mV steps
.include common/supplies.spice

* BIAS
* The real bias, enabled through a shifter, with the two reference amplifiers' input diodes on its other outputs.
xlsen AVDD DVDD 0 DVDD EN EN_B level_shift
xbias AVDD 0 EN EN_B IREFP IREFN IBUF bias
xdiode_refp IREFP IREFP 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xdiode_refn IREFN IREFN 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

* BUS
* The tap path at the ends of the range and the bus capacitance of the budget.
vsource SOURCE 0 dc 1.5
rsource SOURCE BUS 5k
cbus BUS 0 1.2p

xbuf AVDD 0 EN EN_B 0 AVDD IBUF VCM BUS INN VOUT outbuf
cload VOUT 0 5p

* LOOP BREAK
* The inductor closes the loop at DC and opens it for the AC run; the injection reaches the gate alone.
lbreak VOUT INN 1e6
cinject INN INJECT 1
vinject INJECT 0 dc 0 ac 1

* Every node gets 1 TOhm to ground: the floating inner nodes of the off stacks in the shifters and
* decoders otherwise defeat Newton at every DC point, and 1 TOhm moves no figure here.
.options rshunt=1e12

.control
* The both-pairs-on region moves with corner, so the margin is taken at every step and the lowest is
* printed. A crossover that is not found leaves pm at -999, which fails the row.
let pm_low = 999
let level_low = 0
let ugf_low = 0
let steps = 0
let level = 0.7
while level < 2.3001
  alter vsource dc = level
  ac dec 40 100 1g
  let gain = -v(vout) / v(inn)
  let gain_db = db(gain)
  let phase = 180 / pi * cph(gain)
  let ugf = -1
  meas ac ugf when gain_db=0 fall=1
  let pm = -999
  if ugf > 0
    meas ac phase_ugf find phase at=ugf
    let pm = 180 + phase_ugf
  end
  if pm < pm_low
    let pm_low = pm
    let level_low = level
    let ugf_low = ugf / 1e6
  end
  let steps = steps + 1
  let level = level + 0.05
end
echo "pm_deg = $&pm_low"
echo "pm_level_v = $&level_low"
echo "ugf_mhz = $&ugf_low"
echo "pm_points = $&steps"
.endc
.end
