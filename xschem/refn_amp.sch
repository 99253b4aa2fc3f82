v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M0 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {input diode, bias interface} 60 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=M1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=bp}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 620 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=VSS}
T {bias copy into PMOS diode} 660 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=M2 L=8 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l9 lab=AVDD}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=bp}
C {lab_pin.sym} 1220 30 0 1 {name=l11 lab=bp}
C {lab_pin.sym} 1220 0 0 1 {name=l12 lab=AVDD}
T {PMOS diode, L of the sources} 1260 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 0 0 0 {name=M3 L=8 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l13 lab=AVDD}
C {lab_pin.sym} 1780 0 0 0 {name=l14 lab=bp}
C {lab_pin.sym} 1820 30 0 1 {name=l15 lab=bn}
C {lab_pin.sym} 1820 0 0 1 {name=l16 lab=AVDD}
T {bias copy into tail diode} 1860 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=M4 L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=bn}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=bn}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=VSS}
T {low density diode for a low Vdsat tail} 60 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 300 0 0 {name=M5 L=2 W=120 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 580 300 0 0 {name=l22 lab=bn}
C {lab_pin.sym} 620 330 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 620 300 0 1 {name=l24 lab=VSS}
T {tail 3x bias, low Vdsat for 0.3 V} 660 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 300 0 0 {name=M6 L=4 W=120 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l25 lab=mir}
C {lab_pin.sym} 1180 300 0 0 {name=l26 lab=INN}
C {lab_pin.sym} 1220 330 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 1220 300 0 1 {name=l28 lab=VSS}
T {weak inversion pair, large area for offset} 1260 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 300 0 0 {name=M7 L=4 W=120 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l29 lab=first}
C {lab_pin.sym} 1780 300 0 0 {name=l30 lab=INP}
C {lab_pin.sym} 1820 330 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 1820 300 0 1 {name=l32 lab=VSS}
T {weak inversion pair, large area for offset} 1860 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 600 0 0 {name=M8 L=8 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l33 lab=AVDD}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=bp}
C {lab_pin.sym} 20 630 0 1 {name=l35 lab=mir}
C {lab_pin.sym} 20 600 0 1 {name=l36 lab=AVDD}
T {fold source, long L against offset} 60 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 600 0 0 {name=M9 L=8 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l37 lab=AVDD}
C {lab_pin.sym} 580 600 0 0 {name=l38 lab=bp}
C {lab_pin.sym} 620 630 0 1 {name=l39 lab=first}
C {lab_pin.sym} 620 600 0 1 {name=l40 lab=AVDD}
T {fold source, long L against offset} 660 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 900 0 0 {name=M12 L=4 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l49 lab=mir}
C {lab_pin.sym} -20 900 0 0 {name=l50 lab=mir}
C {lab_pin.sym} 20 930 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 900 0 1 {name=l52 lab=VSS}
T {mirror, area for offset against pole} 60 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 900 0 0 {name=M13 L=4 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l53 lab=first}
C {lab_pin.sym} 580 900 0 0 {name=l54 lab=mir}
C {lab_pin.sym} 620 930 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 620 900 0 1 {name=l56 lab=VSS}
T {mirror, area for offset against pole} 660 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 900 0 0 {name=M14 L=1 W=90 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l57 lab=OUT}
C {lab_pin.sym} 1180 900 0 0 {name=l58 lab=first}
C {lab_pin.sym} 1220 930 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1220 900 0 1 {name=l60 lab=VSS}
T {sinks ladder and bus charge} 1260 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 900 0 0 {name=M15 L=8 W=256 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 870 0 1 {name=l61 lab=AVDD}
C {lab_pin.sym} 1780 900 0 0 {name=l62 lab=bp}
C {lab_pin.sym} 1820 930 0 1 {name=l63 lab=OUT}
C {lab_pin.sym} 1820 900 0 1 {name=l64 lab=AVDD}
T {pull-up 16x bias, 100 uA slow_cold} 1860 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=R1 W=1.41 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1170 0 1 {name=l65 lab=first}
C {lab_pin.sym} 0 1230 0 1 {name=l66 lab=zero}
C {lab_pin.sym} -20 1200 0 0 {name=l67 lab=VSS}
T {nulling resistor near 1/gm of M14} 60 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1200 0 0 {name=C1 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1170 0 1 {name=l68 lab=zero}
C {lab_pin.sym} 600 1230 0 1 {name=l69 lab=OUT}
T {Miller capacitor, 5 MHz loop at slow_cold} 660 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1200 0 0 {name=M16 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l70 lab=IBIAS}
C {lab_pin.sym} 1180 1200 0 0 {name=l71 lab=EN_B}
C {lab_pin.sym} 1220 1230 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 1220 1200 0 1 {name=l73 lab=VSS}
T {disable, mirrors off} 1260 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1200 0 0 {name=M17 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l74 lab=bn}
C {lab_pin.sym} 1780 1200 0 0 {name=l75 lab=EN_B}
C {lab_pin.sym} 1820 1230 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 1820 1200 0 1 {name=l77 lab=VSS}
T {disable, tail and fold sources off} 1860 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1500 0 0 {name=M18 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l78 lab=mir}
C {lab_pin.sym} -20 1500 0 0 {name=l79 lab=EN_B}
C {lab_pin.sym} 20 1530 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 20 1500 0 1 {name=l81 lab=VSS}
T {disable, mirror gate low} 60 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1500 0 0 {name=M19 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 1470 0 1 {name=l82 lab=first}
C {lab_pin.sym} 580 1500 0 0 {name=l83 lab=EN_B}
C {lab_pin.sym} 620 1530 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 620 1500 0 1 {name=l85 lab=VSS}
T {disable, output gate low} 660 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1500 0 0 {name=M20 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l86 lab=AVDD}
C {lab_pin.sym} 1180 1500 0 0 {name=l87 lab=EN}
C {lab_pin.sym} 1220 1530 0 1 {name=l88 lab=bp}
C {lab_pin.sym} 1220 1500 0 1 {name=l89 lab=AVDD}
T {disable, sources and pull-up off} 1260 1460 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 120 0 0 {name=p4 lab=EN_B}
C {ipin.sym} -400 160 0 0 {name=p5 lab=IBIAS}
C {ipin.sym} -400 200 0 0 {name=p6 lab=INP}
C {ipin.sym} -400 240 0 0 {name=p7 lab=INN}
C {opin.sym} -400 280 0 0 {name=p8 lab=OUT}
