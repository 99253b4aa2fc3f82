v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beta-multiplier bias} -300 -620 0 0 0.5 0.5 {}
T {Core current is 5 uA a branch at tt, set by R1 and the 1:4 ratio of M1 and M2.
Each output mirror is twice M3, so it sources 10 uA.
KICK is held at VSS while disabled. On enable M12 injects current into NBIAS
until M13 has charged KICK to AVDD, so the start-up leg carries no current once started.
C1 holds KICK low while AVDD ramps with EN high.} -300 -560 0 0 0.3 0.3 {}
C {iopin.sym} -300 -250 0 1 {name=p1 lab=AVDD}
C {iopin.sym} -300 520 0 1 {name=p2 lab=VSS}
C {ipin.sym} -300 -130 0 0 {name=p3 lab=EN}
C {ipin.sym} -300 20 0 0 {name=p4 lab=EN_B}
C {opin.sym} 2100 120 0 0 {name=p5 lab=IREFP}
C {opin.sym} 2100 60 0 0 {name=p6 lab=IREFN}
C {opin.sym} 2100 0 0 0 {name=p7 lab=IBUF}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -130 0 1 {name=M3 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {mirror reference, L=4 for
output resistance and matching} 70 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -130 0 0 {name=M4 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {equal to M3 for a 1:1 branch ratio,
L=4 because its mismatch sets the current spread} 540 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -130 0 0 {name=M13 L=4 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {twice M3, charges C1 in about 15 ns
so the kick ends before overshoot, then idles at zero VDS} 1140 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1450 -130 0 0 {name=M5 L=4 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {two units of M3 for 10 uA} 1490 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1650 -130 0 0 {name=M6 L=4 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {two units of M3 for 10 uA} 1690 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1850 -130 0 0 {name=M7 L=4 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {two units of M3 for 10 uA} 1890 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -130 0 0 {name=M8 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {disable, ties PBIAS to AVDD
so every mirror is off} -170 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 -130 0 1 {name=M11 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {opens the start-up leg
while disabled} 900 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 30 0 1 {name=M12 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {start-up injector, about 10 uA into NBIAS
while KICK is low, weak to limit overshoot} 890 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 220 0 1 {name=M2 L=4 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {four fingers of M1 (K=4),
long L for matching, W/L as M1} 20 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 220 0 0 {name=M1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {W/L=0.25 for about 0.6 V overdrive,
so the current follows 1/(mu R^2)} 540 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 280 360 0 0 {name=R1 W=1.41 L=230.35 model=res_high_po spiceprefix=X mult=1}
T {about 53 kOhm for 5 uA a branch at tt,
1.41 um is a drawn width of the kit} 310 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 750 220 0 0 {name=M9 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {disable, ties NBIAS to VSS} 790 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 220 0 0 {name=M10 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {rearms the start-up leg
while disabled} 1140 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 220 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {about 60 fF, well above the
coupling onto KICK during a ramp} 1330 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -130 0 1 {name=l1 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 280 -130 0 0 {name=l2 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 520 -130 0 1 {name=l3 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 820 -130 0 0 {name=l4 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 820 30 0 0 {name=l5 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1120 -130 0 1 {name=l6 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1470 -130 0 1 {name=l7 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1670 -130 0 1 {name=l8 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1870 -130 0 1 {name=l9 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 280 220 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 220 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 770 220 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 220 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 360 0 0 {name=l14 sig_type=std_logic lab=VSS}
N -300 -250 20 -250 {}
N 20 -250 280 -250 {}
N 280 -250 520 -250 {}
N 520 -250 820 -250 {}
N 820 -250 1120 -250 {}
N 1120 -250 1470 -250 {}
N 1470 -250 1670 -250 {}
N 1670 -250 1870 -250 {}
N -300 520 280 520 {}
N 280 520 520 520 {}
N 520 520 770 520 {}
N 770 520 1120 520 {}
N 1120 520 1300 520 {}
N 20 -160 20 -250 {}
N 280 -160 280 -250 {}
N 520 -160 520 -250 {}
N 820 -160 820 -250 {}
N 1120 -160 1120 -250 {}
N 1470 -160 1470 -250 {}
N 1670 -160 1670 -250 {}
N 1870 -160 1870 -250 {}
N 520 250 520 520 {}
N 770 250 770 520 {}
N 1120 250 1120 520 {}
N 280 390 280 520 {}
N 1300 250 1300 520 {}
N -300 -130 -20 -130 {}
N 20 -100 20 -40 {}
N 20 -40 280 -40 {}
N 320 -130 360 -130 {}
N 360 -130 480 -130 {}
N 360 -130 360 -60 {}
N 360 -60 280 -60 {}
N 280 -100 280 -60 {}
N 280 -60 280 -40 {}
N 280 -40 280 190 {}
C {lab_wire.sym} 420 -130 0 0 {name=l15 sig_type=std_logic lab=PBIAS}
N 320 220 440 220 {}
N 440 220 480 220 {}
N 440 220 440 150 {}
N 440 150 520 150 {}
N 520 -100 520 100 {}
N 520 100 520 150 {}
N 520 150 520 190 {}
C {lab_wire.sym} 420 220 0 0 {name=l16 sig_type=std_logic lab=NBIAS}
N 280 250 280 330 {}
C {lab_wire.sym} 280 310 3 0 {name=l17 sig_type=std_logic lab=RTOP}
N 770 190 770 100 {}
N 520 100 770 100 {}
N 770 100 820 100 {}
N 820 100 820 60 {}
C {lab_pin.sym} 730 220 0 0 {name=l18 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 860 -130 0 1 {name=l19 sig_type=std_logic lab=EN_B}
N 820 -100 820 0 {}
C {lab_wire.sym} 820 -40 3 0 {name=l20 sig_type=std_logic lab=KICK_SOURCE}
N 860 30 1120 30 {}
N 1120 -100 1120 30 {}
N 1120 30 1120 150 {}
N 1120 150 1120 190 {}
N 1120 150 1300 150 {}
N 1300 150 1300 190 {}
C {lab_wire.sym} 1260 150 0 0 {name=l21 sig_type=std_logic lab=KICK}
C {lab_pin.sym} 1080 -130 0 0 {name=l22 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1080 220 0 0 {name=l23 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 1430 -130 0 0 {name=l24 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1630 -130 0 0 {name=l25 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1830 -130 0 0 {name=l26 sig_type=std_logic lab=PBIAS}
N 1870 -100 1870 0 {}
N 1870 0 2100 0 {}
N 1670 -100 1670 60 {}
N 1670 60 2100 60 {}
N 1470 -100 1470 120 {}
N 1470 120 2100 120 {}
