v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 250 0 1 {name=M0 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {input diode, bias interface} -140 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 250 0 0 {name=M1 L=2 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {4x bias copy, pulls the PMOS gates down fast at enable} 440 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 -150 0 1 {name=M2 L=8 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {PMOS diode, L of the sources, 4x for M1} 470 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 -150 0 0 {name=M3 L=8 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {bias copy into tail diode} 680 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 250 0 0 {name=M4 L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {low density diode for a low Vdsat tail} 680 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1660 330 0 0 {name=M5 L=2 W=120 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {tail 3x bias, low Vdsat for 0.3 V} 1700 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1540 60 0 0 {name=M6 L=4 W=120 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {weak inversion pair, large area for offset} 1580 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 60 0 1 {name=M7 L=4 W=120 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {weak inversion pair, large area for offset} 1840 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 -150 0 1 {name=M8 L=8 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {fold source, long L against offset} 1490 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2060 -150 0 0 {name=M9 L=8 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {fold source, long L against offset} 2100 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 250 0 1 {name=M12 L=4 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {mirror, area for offset against pole} 1250 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2060 250 0 0 {name=M13 L=4 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {mirror, area for offset against pole} 2100 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 250 0 0 {name=M14 L=1 W=90 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {sinks ladder and bus charge} 2640 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 -150 0 0 {name=M15 L=8 W=256 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {pull-up 16x bias, 100 uA slow_cold} 2640 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2250 60 0 0 {name=R1 W=1.41 L=3 model=res_high_po spiceprefix=X mult=1}
T {nulling resistor near 1/gm of M14} 2290 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 140 0 0 {name=C1 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
T {Miller capacitor, 5 MHz loop at slow_cold} 2360 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 250 0 0 {name=M16 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {disable, mirrors off} -340 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 250 0 0 {name=M17 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {disable, tail and fold sources off} 940 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 250 0 0 {name=M18 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {disable, mirror gate low} 1200 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2320 250 0 0 {name=M19 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {disable, output gate low} 2360 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 140 -150 0 0 {name=M20 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {disable, sources and pull-up off} 180 -225 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 1 {name=p1 lab=AVDD}
C {iopin.sym} -300 420 0 1 {name=p2 lab=VSS}
C {ipin.sym} -300 -150 0 0 {name=p3 lab=EN}
C {ipin.sym} -300 250 0 0 {name=p4 lab=EN_B}
C {ipin.sym} -300 150 0 0 {name=p5 lab=IBIAS}
C {ipin.sym} -300 40 0 0 {name=p6 lab=INP}
C {ipin.sym} -300 90 0 0 {name=p7 lab=INN}
C {opin.sym} 2800 40 0 0 {name=p8 lab=OUT}
C {lab_pin.sym} 160 -150 0 1 {name=l1 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 420 -150 0 0 {name=l2 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 660 -150 0 1 {name=l3 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1440 -150 0 0 {name=l4 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2080 -150 0 1 {name=l5 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2620 -150 0 1 {name=l6 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -180 250 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 250 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 250 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 250 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 250 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 250 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 250 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 250 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1560 60 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 60 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 330 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2340 250 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 250 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2230 60 0 0 {name=l20 sig_type=std_logic lab=VSS}
N -300 -300 160 -300 {}
N 160 -300 420 -300 {}
N 420 -300 660 -300 {}
N 660 -300 1440 -300 {}
N 1440 -300 2080 -300 {}
N 2080 -300 2620 -300 {}
N -300 420 -180 420 {}
N -180 420 80 420 {}
N 80 420 420 420 {}
N 420 420 660 420 {}
N 660 420 920 420 {}
N 920 420 1180 420 {}
N 1180 420 1440 420 {}
N 1440 420 1680 420 {}
N 1680 420 2080 420 {}
N 2080 420 2340 420 {}
N 2340 420 2620 420 {}
N 160 -180 160 -300 {}
N 420 -180 420 -300 {}
N 660 -180 660 -300 {}
N 1440 -180 1440 -300 {}
N 2080 -180 2080 -300 {}
N 2620 -180 2620 -300 {}
N -180 280 -180 420 {}
N 80 280 80 420 {}
N 420 280 420 420 {}
N 660 280 660 420 {}
N 920 280 920 420 {}
N 1180 280 1180 420 {}
N 1440 280 1440 420 {}
N 2080 280 2080 420 {}
N 1680 360 1680 420 {}
N 2340 280 2340 420 {}
N 2620 280 2620 420 {}
N -300 150 -180 150 {}
N -180 150 80 150 {}
N 80 150 80 190 {}
N 80 190 80 220 {}
N -180 150 -180 220 {}
N -300 250 -220 250 {}
N 120 250 160 250 {}
N 160 250 380 250 {}
N 160 250 160 190 {}
N 160 190 80 190 {}
C {lab_wire.sym} 300 250 0 0 {name=l21 sig_type=std_logic lab=IBIAS}
N 460 -150 500 -150 {}
N 500 -150 620 -150 {}
N 500 -150 500 -80 {}
N 500 -80 420 -80 {}
N 420 -120 420 -80 {}
N 420 -80 420 -40 {}
N 420 -40 420 220 {}
C {lab_wire.sym} 580 -150 0 0 {name=l22 sig_type=std_logic lab=bp}
N -300 -150 120 -150 {}
N 160 -120 160 -40 {}
N 160 -40 420 -40 {}
N 660 -120 660 150 {}
N 660 150 660 180 {}
N 660 180 660 220 {}
N 620 250 600 250 {}
N 600 250 600 180 {}
N 600 180 660 180 {}
N 920 220 920 150 {}
N 920 150 660 150 {}
C {lab_wire.sym} 800 150 0 0 {name=l23 sig_type=std_logic lab=bn}
C {lab_pin.sym} 880 250 0 0 {name=l24 sig_type=std_logic lab=EN_B}
N 1480 -150 2040 -150 {}
C {lab_wire.sym} 1760 -150 0 0 {name=l25 sig_type=std_logic lab=bp}
N 1440 -120 1440 -40 {}
N 1440 -40 1440 150 {}
N 1440 150 1440 180 {}
N 1440 180 1440 220 {}
N 2080 -120 2080 -40 {}
N 2080 -40 2080 0 {}
N 2080 0 2080 200 {}
N 2080 200 2080 220 {}
N 1560 30 1560 -40 {}
N 1560 -40 1440 -40 {}
N 1800 30 1800 -40 {}
N 1800 -40 2080 -40 {}
C {lab_wire.sym} 1520 -40 0 0 {name=l26 sig_type=std_logic lab=mir}
C {lab_wire.sym} 2040 -40 0 0 {name=l27 sig_type=std_logic lab=first}
C {lab_pin.sym} 1520 60 0 0 {name=l28 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1840 60 0 1 {name=l29 sig_type=std_logic lab=INP}
N 1560 90 1560 120 {}
N 1560 120 1680 120 {}
N 1680 120 1800 120 {}
N 1800 120 1800 90 {}
N 1680 300 1680 120 {}
C {lab_wire.sym} 1760 120 0 0 {name=l30 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1640 330 0 0 {name=l31 sig_type=std_logic lab=bn}
N 1480 250 1520 250 {}
N 1520 250 2040 250 {}
N 1520 250 1520 180 {}
N 1520 180 1440 180 {}
N 1180 220 1180 150 {}
N 1180 150 1440 150 {}
C {lab_pin.sym} 1140 250 0 0 {name=l32 sig_type=std_logic lab=EN_B}
N 2080 200 2340 200 {}
N 2340 200 2500 200 {}
N 2500 200 2500 250 {}
N 2500 250 2580 250 {}
N 2340 220 2340 200 {}
C {lab_pin.sym} 2300 250 0 0 {name=l33 sig_type=std_logic lab=EN_B}
N 2080 0 2250 0 {}
N 2250 0 2250 30 {}
N 2250 90 2250 110 {}
C {lab_wire.sym} 2250 102 3 0 {name=l34 sig_type=std_logic lab=zero}
N 2250 170 2620 170 {}
N 2620 -120 2620 40 {}
N 2620 40 2620 170 {}
N 2620 170 2620 220 {}
N 2620 40 2800 40 {}
C {lab_pin.sym} 2580 -150 0 0 {name=l35 sig_type=std_logic lab=bp}
