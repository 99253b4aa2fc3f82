v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DVDD to AVDD level shifter} -300 -480 0 0 0.5 0.5 {}
T {The complement of IN is taken by MNB, gate on DVDD and source on IN,
so no DVDD inverter of 5 V devices is needed.
MPA is stronger than MPB and MNK holds NB low while NA is high,
so with DVDD at 0 the latch powers up with OUT low and OUT_B high.
The latch node that IN pulls down falls fast and the other rises late, so each output is
taken from the node of its own sense through two inverters: OUT follows NB and OUT_B follows NA.
An output then falls before its complement rises, and the decoders see both low, all lines off,
while the bits change, never both high.} -300 -430 0 0 0.3 0.3 {}
C {iopin.sym} -300 -200 0 1 {name=p1 lab=AVDD}
C {iopin.sym} -300 150 0 1 {name=p2 lab=DVDD}
C {iopin.sym} -300 300 0 1 {name=p3 lab=VSS}
C {ipin.sym} -300 220 0 0 {name=p4 lab=IN}
C {opin.sym} 1620 75 0 0 {name=p5 lab=OUT}
C {opin.sym} 1620 25 0 0 {name=p6 lab=OUT_B}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -100 0 0 {name=MPA L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {weak latch load that MNA must beat at 1.62 V gate drive,
twice MPB for the power-up state} 540 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -100 0 1 {name=MPB L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {weakest latch load, long L
so NB loses at power-up} -150 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 150 0 0 {name=MNA L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {wide for pull-down strength
at DVDD 1.62 V and -40 C} 540 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 60 150 0 0 {name=MNB L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {common gate on IN, same as MNA
so both edges see the same drive} 100 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 150 0 0 {name=MNK L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {holds NB low with DVDD at 0,
long and narrow, so that a kit gate on IN can still lift NB through MNB} 740 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1150 -100 0 0 {name=MP1 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {drives 50 fF in about 1 ns} 1190 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1150 150 0 0 {name=MN1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {drives 50 fF in about 1 ns} 1190 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1450 -100 0 0 {name=MP2 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {drives 50 fF in about 1 ns} 1490 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1450 150 0 0 {name=MN2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {drives 50 fF in about 1 ns} 1490 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -100 2 0 {name=CA W=2.5 L=2.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {about 14 fF, couples NA to AVDD so the latch presets disabled, bottom plate on AVDD
while AVDD ramps below the thresholds at ss and -40 C} 740 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 -100 0 0 {name=l1 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 520 -100 0 1 {name=l2 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1170 -100 0 1 {name=l3 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1470 -100 0 1 {name=l4 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 80 150 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 150 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 150 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1170 150 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1470 150 0 1 {name=l9 sig_type=std_logic lab=VSS}
N -300 -200 80 -200 {}
N 80 -200 520 -200 {}
N 520 -200 720 -200 {}
N 720 -200 1170 -200 {}
N 1170 -200 1470 -200 {}
N -300 300 520 300 {}
N 520 300 720 300 {}
N 720 300 1170 300 {}
N 1170 300 1470 300 {}
N 80 -130 80 -200 {}
N 520 -130 520 -200 {}
N 720 -130 720 -200 {}
N 520 180 520 300 {}
N 720 180 720 300 {}
N 80 -70 80 -10 {}
N 80 -10 80 120 {}
N 520 -70 520 -30 {}
N 520 -30 520 60 {}
N 520 60 520 120 {}
N 120 -100 200 -100 {}
N 200 -100 200 -30 {}
N 200 -30 520 -30 {}
N 480 -100 400 -100 {}
N 400 -100 400 -10 {}
N 400 -10 80 -10 {}
C {lab_wire.sym} 470 -30 0 0 {name=l10 sig_type=std_logic lab=NA}
C {lab_wire.sym} 130 -10 0 0 {name=l11 sig_type=std_logic lab=NB}
N 520 -30 720 -30 {}
N 720 -30 720 -70 {}
N -300 150 40 150 {}
N -300 220 80 220 {}
N 80 180 80 220 {}
N 80 220 440 220 {}
N 440 220 440 150 {}
N 440 150 480 150 {}
N 680 150 620 150 {}
N 620 150 620 60 {}
N 620 60 520 60 {}
N 720 120 720 30 {}
N 720 30 400 30 {}
N 400 30 400 -10 {}
N 1170 -130 1170 -200 {}
N 1170 180 1170 300 {}
N 1170 -70 1170 25 {}
N 1170 25 1170 120 {}
N 1130 -100 1090 -100 {}
N 1090 -100 1090 25 {}
N 1090 25 1090 150 {}
N 1090 150 1130 150 {}
N 1050 25 1090 25 {}
C {lab_pin.sym} 1050 25 0 0 {name=l12 sig_type=std_logic lab=NBI}
N 1470 -130 1470 -200 {}
N 1470 180 1470 300 {}
N 1470 -70 1470 25 {}
N 1470 25 1470 120 {}
N 1430 -100 1390 -100 {}
N 1390 -100 1390 25 {}
N 1390 25 1390 150 {}
N 1390 150 1430 150 {}
N 1350 25 1390 25 {}
C {lab_pin.sym} 1350 25 0 0 {name=l13 sig_type=std_logic lab=NAI}
N 1170 25 1230 25 {}
C {lab_pin.sym} 1230 25 0 1 {name=l14 sig_type=std_logic lab=OUT}
N 1470 25 1620 25 {}
N 1560 75 1620 75 {}
C {lab_pin.sym} 1560 75 0 0 {name=l15 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1750 -100 0 0 {name=MP3 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {drives one output inverter, light on the latch} 1790 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1750 150 0 0 {name=MN3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {drives one output inverter, light on the latch} 1790 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1770 -130 0 1 {name=l201 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1770 -100 0 1 {name=l202 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1770 -70 0 1 {name=l203 sig_type=std_logic lab=NBI}
C {lab_pin.sym} 1730 -100 0 0 {name=l204 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1770 120 0 1 {name=l205 sig_type=std_logic lab=NBI}
C {lab_pin.sym} 1770 150 0 1 {name=l206 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1770 180 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1730 150 0 0 {name=l208 sig_type=std_logic lab=NB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2050 -100 0 0 {name=MP4 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {drives one output inverter, light on the latch} 2090 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2050 150 0 0 {name=MN4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {drives one output inverter, light on the latch} 2090 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 2070 -130 0 1 {name=l209 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2070 -100 0 1 {name=l210 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2070 -70 0 1 {name=l211 sig_type=std_logic lab=NAI}
C {lab_pin.sym} 2030 -100 0 0 {name=l212 sig_type=std_logic lab=NA}
C {lab_pin.sym} 2070 120 0 1 {name=l213 sig_type=std_logic lab=NAI}
C {lab_pin.sym} 2070 150 0 1 {name=l214 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2070 180 0 1 {name=l215 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2030 150 0 0 {name=l216 sig_type=std_logic lab=NA}