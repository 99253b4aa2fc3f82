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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=M9 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 620 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=VSS}
T {tail 2x bias, 20 uA} 660 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=M1 L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l9 lab=mir}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 1220 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 1220 0 0 1 {name=l12 lab=VSS}
T {pair W/L 20, gm for 3 MHz, area for offset} 1260 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 0 0 0 {name=M2 L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l13 lab=first}
C {lab_pin.sym} 1780 0 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 1820 30 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 1820 0 0 1 {name=l16 lab=VSS}
T {pair W/L 20, gm for 3 MHz, area for offset} 1860 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 300 0 0 {name=M3 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=AVDD}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=mir}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=mir}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=AVDD}
T {mirror load, density of M5} 60 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 300 0 0 {name=M4 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l21 lab=AVDD}
C {lab_pin.sym} 580 300 0 0 {name=l22 lab=mir}
C {lab_pin.sym} 620 330 0 1 {name=l23 lab=first}
C {lab_pin.sym} 620 300 0 1 {name=l24 lab=AVDD}
T {mirror load, density of M5} 660 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 300 0 0 {name=M5 L=2 W=120 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l25 lab=AVDD}
C {lab_pin.sym} 1180 300 0 0 {name=l26 lab=first}
C {lab_pin.sym} 1220 330 0 1 {name=l27 lab=OUT}
C {lab_pin.sym} 1220 300 0 1 {name=l28 lab=AVDD}
T {sources 1.5x ladder, density of M4} 1260 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 300 0 0 {name=M6 L=2 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l29 lab=OUT}
C {lab_pin.sym} 1780 300 0 0 {name=l30 lab=IBIAS}
C {lab_pin.sym} 1820 330 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1820 300 0 1 {name=l32 lab=VSS}
T {class A sink, 4x bias} 1860 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=R1 W=1.41 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 1 {name=l33 lab=first}
C {lab_pin.sym} 0 630 0 1 {name=l34 lab=zero}
C {lab_pin.sym} -20 600 0 0 {name=l35 lab=VSS}
T {nulling resistor, LHP zero for PM} 60 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 600 0 0 {name=C1 model=cap_mim_m3_1 W=55 L=55 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 1 {name=l36 lab=zero}
C {lab_pin.sym} 600 630 0 1 {name=l37 lab=OUT}
T {Miller capacitor, 3 MHz with CB load} 660 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 600 0 0 {name=M10 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l38 lab=IBIAS}
C {lab_pin.sym} 1180 600 0 0 {name=l39 lab=EN_B}
C {lab_pin.sym} 1220 630 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 1220 600 0 1 {name=l41 lab=VSS}
T {disable, mirrors off} 1260 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 600 0 0 {name=M11 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l42 lab=AVDD}
C {lab_pin.sym} 1780 600 0 0 {name=l43 lab=EN}
C {lab_pin.sym} 1820 630 0 1 {name=l44 lab=mir}
C {lab_pin.sym} 1820 600 0 1 {name=l45 lab=AVDD}
T {disable, load gate high} 1860 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 900 0 0 {name=M12 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l46 lab=AVDD}
C {lab_pin.sym} -20 900 0 0 {name=l47 lab=EN}
C {lab_pin.sym} 20 930 0 1 {name=l48 lab=first}
C {lab_pin.sym} 20 900 0 1 {name=l49 lab=AVDD}
T {disable, output gate high} 60 860 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 120 0 0 {name=p4 lab=EN_B}
C {ipin.sym} -400 160 0 0 {name=p5 lab=IBIAS}
C {ipin.sym} -400 200 0 0 {name=p6 lab=INP}
C {ipin.sym} -400 240 0 0 {name=p7 lab=INN}
C {opin.sym} -400 280 0 0 {name=p8 lab=OUT}
