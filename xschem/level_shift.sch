v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DVDD to AVDD level shifter} -200 -240 0 0 0.5 0.5 {}
T {The complement of IN is taken by MNB, gate on DVDD and source on IN,
so no DVDD inverter of 5 V devices is needed.
MPA is stronger than MPB and MNK holds NB low while NA is high,
so with DVDD at 0 the latch powers up with OUT low and OUT_B high.} -200 -180 0 0 0.3 0.3 {}
C {iopin.sym} -160 -60 0 1 {name=p1 lab=AVDD}
C {iopin.sym} -160 -30 0 1 {name=p2 lab=DVDD}
C {iopin.sym} -160 0 0 1 {name=p3 lab=VSS}
C {ipin.sym} -160 60 0 0 {name=p4 lab=IN}
C {opin.sym} -120 100 0 0 {name=p5 lab=OUT}
C {opin.sym} -120 130 0 0 {name=p6 lab=OUT_B}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 0 0 0 {name=MPA L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=AVDD}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=NB}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=NA}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=AVDD}
T {weak latch load that MNA must beat at 1.62 V gate drive,
twice MPB for the power-up state} 140 -60 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MPB L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=AVDD}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=NA}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=NB}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=AVDD}
T {weakest latch load, long L
so NB loses at power-up} 440 -60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 200 0 0 {name=MNA L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l9 lab=NA}
C {lab_pin.sym} 80 200 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 120 230 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 120 200 0 1 {name=l12 lab=VSS}
T {wide for pull-down strength
at DVDD 1.62 V and -40 C} 140 240 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 200 0 0 {name=MNB L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l13 lab=NB}
C {lab_pin.sym} 380 200 0 0 {name=l14 lab=DVDD}
C {lab_pin.sym} 420 230 0 1 {name=l15 lab=IN}
C {lab_pin.sym} 420 200 0 1 {name=l16 lab=VSS}
T {common gate on IN, same as MNA
so both edges see the same drive} 440 240 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 200 0 0 {name=MNK L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l17 lab=NB}
C {lab_pin.sym} 680 200 0 0 {name=l18 lab=NA}
C {lab_pin.sym} 720 230 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 720 200 0 1 {name=l20 lab=VSS}
T {holds NB low with DVDD at 0,
long and narrow, so that a kit gate on IN can still lift NB through MNB} 740 240 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 0 0 0 {name=MP1 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l21 lab=AVDD}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=NA}
C {lab_pin.sym} 1020 30 0 1 {name=l23 lab=OUT}
C {lab_pin.sym} 1020 0 0 1 {name=l24 lab=AVDD}
T {drives 50 fF in about 1 ns} 1040 -60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 200 0 0 {name=MN1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l25 lab=OUT}
C {lab_pin.sym} 980 200 0 0 {name=l26 lab=NA}
C {lab_pin.sym} 1020 230 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1020 200 0 1 {name=l28 lab=VSS}
T {drives 50 fF in about 1 ns} 1040 240 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 0 0 0 {name=MP2 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l29 lab=AVDD}
C {lab_pin.sym} 1280 0 0 0 {name=l30 lab=NB}
C {lab_pin.sym} 1320 30 0 1 {name=l31 lab=OUT_B}
C {lab_pin.sym} 1320 0 0 1 {name=l32 lab=AVDD}
T {drives 50 fF in about 1 ns} 1340 -60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 200 0 0 {name=MN2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l33 lab=OUT_B}
C {lab_pin.sym} 1280 200 0 0 {name=l34 lab=NB}
C {lab_pin.sym} 1320 230 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1320 200 0 1 {name=l36 lab=VSS}
T {drives 50 fF in about 1 ns} 1340 240 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=CA W=2.5 L=2.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l40 lab=NA}
C {lab_pin.sym} 700 30 0 1 {name=l41 lab=AVDD}
T {about 14 fF, couples NA to AVDD so the latch presets disabled, bottom plate on AVDD
while AVDD ramps below the thresholds at ss and -40 C} 740 -40 0 0 0.2 0.2 {}
