v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beta-multiplier bias} -300 -300 0 0 0.5 0.5 {}
T {Core current is 5 uA a branch at tt, set by R1 and the 1:4 ratio of M1 and M2.
Each output mirror is twice M3, so it sources 10 uA.
KICK is held at VSS while disabled. On enable M12 injects current into NBIAS
until M13 has charged KICK to AVDD, so the start-up leg carries no current once started.
C1 holds KICK low while AVDD ramps with EN high.} -300 -240 0 0 0.3 0.3 {}
C {iopin.sym} -260 -80 0 1 {name=p1 lab=AVDD}
C {iopin.sym} -260 -50 0 1 {name=p2 lab=VSS}
C {ipin.sym} -220 -10 0 0 {name=p3 lab=EN}
C {ipin.sym} -220 20 0 0 {name=p4 lab=EN_B}
C {opin.sym} -180 60 0 0 {name=p5 lab=IREFP}
C {opin.sym} -180 90 0 0 {name=p6 lab=IREFN}
C {opin.sym} -180 120 0 0 {name=p7 lab=IBUF}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 0 0 0 {name=M3 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=AVDD}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=PBIAS}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=PBIAS}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=AVDD}
T {mirror reference, L=4 for
output resistance and matching} 140 -70 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=M4 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=AVDD}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=PBIAS}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=NBIAS}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=AVDD}
T {equal to M3 for a 1:1 branch ratio,
L=4 because its mismatch sets the current spread} 440 -70 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 0 0 0 {name=M13 L=4 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l9 lab=AVDD}
C {lab_pin.sym} 680 0 0 0 {name=l10 lab=PBIAS}
C {lab_pin.sym} 720 30 0 1 {name=l11 lab=KICK}
C {lab_pin.sym} 720 0 0 1 {name=l12 lab=AVDD}
T {twice M3, charges C1 in about 15 ns
so the kick ends before overshoot, then idles at zero VDS} 740 -70 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 0 0 0 {name=M5 L=4 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l13 lab=AVDD}
C {lab_pin.sym} 980 0 0 0 {name=l14 lab=PBIAS}
C {lab_pin.sym} 1020 30 0 1 {name=l15 lab=IREFP}
C {lab_pin.sym} 1020 0 0 1 {name=l16 lab=AVDD}
T {two units of M3 for 10 uA} 1040 -70 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 0 0 0 {name=M6 L=4 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l17 lab=AVDD}
C {lab_pin.sym} 1280 0 0 0 {name=l18 lab=PBIAS}
C {lab_pin.sym} 1320 30 0 1 {name=l19 lab=IREFN}
C {lab_pin.sym} 1320 0 0 1 {name=l20 lab=AVDD}
T {two units of M3 for 10 uA} 1340 -70 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 0 0 0 {name=M7 L=4 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 lab=AVDD}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=PBIAS}
C {lab_pin.sym} 1620 30 0 1 {name=l23 lab=IBUF}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=AVDD}
T {two units of M3 for 10 uA} 1640 -70 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} -100 0 0 0 {name=M8 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -80 -30 0 1 {name=l25 lab=AVDD}
C {lab_pin.sym} -120 0 0 0 {name=l26 lab=EN}
C {lab_pin.sym} -80 30 0 1 {name=l27 lab=PBIAS}
C {lab_pin.sym} -80 0 0 1 {name=l28 lab=AVDD}
T {disable, ties PBIAS to AVDD
so every mirror is off} -60 -70 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 0 0 0 {name=M11 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l29 lab=AVDD}
C {lab_pin.sym} 1880 0 0 0 {name=l30 lab=EN_B}
C {lab_pin.sym} 1920 30 0 1 {name=l31 lab=KICK_SOURCE}
C {lab_pin.sym} 1920 0 0 1 {name=l32 lab=AVDD}
T {opens the start-up leg
while disabled} 1940 -70 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 150 0 0 {name=M12 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1920 120 0 1 {name=l33 lab=KICK_SOURCE}
C {lab_pin.sym} 1880 150 0 0 {name=l34 lab=KICK}
C {lab_pin.sym} 1920 180 0 1 {name=l35 lab=NBIAS}
C {lab_pin.sym} 1920 150 0 1 {name=l36 lab=AVDD}
T {start-up injector, about 10 uA into NBIAS
while KICK is low, weak to limit overshoot} 1940 190 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 300 0 0 {name=M2 L=4 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 270 0 1 {name=l37 lab=PBIAS}
C {lab_pin.sym} 80 300 0 0 {name=l38 lab=NBIAS}
C {lab_pin.sym} 120 330 0 1 {name=l39 lab=RTOP}
C {lab_pin.sym} 120 300 0 1 {name=l40 lab=VSS}
T {four fingers of M1 (K=4),
long L for matching, W/L as M1} 140 230 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 300 0 0 {name=M1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l41 lab=NBIAS}
C {lab_pin.sym} 380 300 0 0 {name=l42 lab=NBIAS}
C {lab_pin.sym} 420 330 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l44 lab=VSS}
T {W/L=0.25 for about 0.6 V overdrive,
so the current follows 1/(mu R^2)} 440 230 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 120 450 0 0 {name=R1 W=1.41 L=230.35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 120 420 0 1 {name=l45 lab=RTOP}
C {lab_pin.sym} 120 480 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 100 450 0 0 {name=l47 lab=VSS}
T {about 53 kOhm for 5 uA a branch at tt,
1.41 um is a drawn width of the kit} 140 440 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 300 0 0 {name=M9 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l48 lab=NBIAS}
C {lab_pin.sym} 680 300 0 0 {name=l49 lab=EN_B}
C {lab_pin.sym} 720 330 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 720 300 0 1 {name=l51 lab=VSS}
T {disable, ties NBIAS to VSS} 740 230 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 300 0 0 {name=M10 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l52 lab=KICK}
C {lab_pin.sym} 980 300 0 0 {name=l53 lab=EN_B}
C {lab_pin.sym} 1020 330 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 1020 300 0 1 {name=l55 lab=VSS}
T {rearms the start-up leg
while disabled} 1040 230 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 300 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 270 0 1 {name=l56 lab=KICK}
C {lab_pin.sym} 1300 330 0 1 {name=l57 lab=VSS}
T {about 60 fF, well above the
coupling onto KICK during a ramp} 1320 230 0 0 0.2 0.2 {}
