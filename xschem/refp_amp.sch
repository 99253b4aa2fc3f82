v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 250 0 1 {name=M0 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {input diode, bias interface} -40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 250 0 0 {name=M9 L=2 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {tail 4x bias, 40 uA, slews the Miller capacitor} 540 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 100 0 0 {name=M1 L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {pair W/L 20, area for offset} 130 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 100 0 0 {name=M2 L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {pair W/L 20, area for offset} 640 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 -150 0 1 {name=M3 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {mirror load, density of M5} 400 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -150 0 0 {name=M4 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {mirror load, density of M5} 640 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -150 0 0 {name=M5 L=2 W=120 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {sources 1.5x ladder, density of M4} 1240 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 250 0 0 {name=M6 L=2 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {class A sink, 4x bias} 1240 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 60 0 0 {name=R1 W=1.41 L=10 model=res_high_po spiceprefix=X mult=1}
T {nulling resistor, LHP zero for PM} 800 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 160 0 0 {name=C1 model=cap_mim_m3_1 W=55 L=55 MF=1 spiceprefix=X}
T {Miller capacitor, 5 MHz with CB load} 800 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -100 250 0 0 {name=M10 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {disable, mirrors off} -240 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -150 0 0 {name=M11 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {disable, load gate high} 140 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 920 -150 0 1 {name=M12 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {disable, output gate high} 960 -225 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 1 {name=p1 lab=AVDD}
C {iopin.sym} -300 400 0 1 {name=p2 lab=VSS}
C {ipin.sym} -300 -150 0 0 {name=p3 lab=EN}
C {ipin.sym} -300 250 0 0 {name=p4 lab=EN_B}
C {ipin.sym} -300 150 0 0 {name=p5 lab=IBIAS}
C {ipin.sym} -300 40 0 0 {name=p6 lab=INP}
C {ipin.sym} -300 100 0 0 {name=p7 lab=INN}
C {opin.sym} 1400 10 0 0 {name=p8 lab=OUT}
C {lab_pin.sym} 400 -150 0 0 {name=l1 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 620 -150 0 1 {name=l2 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 120 -150 0 1 {name=l3 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 900 -150 0 0 {name=l4 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1220 -150 0 1 {name=l5 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 180 250 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 250 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 250 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 100 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 250 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 60 0 0 {name=l12 sig_type=std_logic lab=VSS}
N -300 -300 120 -300 {}
N 120 -300 400 -300 {}
N 400 -300 620 -300 {}
N 620 -300 900 -300 {}
N 900 -300 1220 -300 {}
N -300 400 -80 400 {}
N -80 400 180 400 {}
N 180 400 520 400 {}
N 520 400 1220 400 {}
N 400 -180 400 -300 {}
N 620 -180 620 -300 {}
N 120 -180 120 -300 {}
N 900 -180 900 -300 {}
N 1220 -180 1220 -300 {}
N 180 280 180 400 {}
N 520 280 520 400 {}
N -80 280 -80 400 {}
N 1220 280 1220 400 {}
N -300 150 -80 150 {}
N -80 150 180 150 {}
N 180 150 180 190 {}
N 180 190 180 220 {}
N 220 250 260 250 {}
N 260 250 480 250 {}
N 260 250 260 190 {}
N 260 190 180 190 {}
C {lab_wire.sym} 420 250 0 0 {name=l13 sig_type=std_logic lab=IBIAS}
N -80 150 -80 220 {}
N -300 250 -120 250 {}
N -300 100 360 100 {}
C {lab_pin.sym} 580 100 0 0 {name=l14 sig_type=std_logic lab=INP}
N 400 130 400 160 {}
N 400 160 520 160 {}
N 520 160 620 160 {}
N 620 160 620 130 {}
N 520 220 520 160 {}
C {lab_wire.sym} 580 160 0 0 {name=l15 sig_type=std_logic lab=tail}
N 440 -150 480 -150 {}
N 480 -150 580 -150 {}
N 480 -150 480 -80 {}
N 480 -80 400 -80 {}
N 400 -120 400 -80 {}
N 400 -80 400 -40 {}
N 400 -40 400 70 {}
C {lab_wire.sym} 550 -150 0 0 {name=l16 sig_type=std_logic lab=mir}
N -300 -150 80 -150 {}
N 120 -120 120 -40 {}
N 120 -40 400 -40 {}
N 620 -120 620 -40 {}
N 620 -40 620 10 {}
N 620 10 620 70 {}
N 620 -40 900 -40 {}
C {lab_pin.sym} 940 -150 0 1 {name=l17 sig_type=std_logic lab=EN}
N 900 -120 900 -40 {}
C {lab_wire.sym} 700 -40 0 0 {name=l18 sig_type=std_logic lab=first}
N 900 -40 1100 -40 {}
N 1100 -40 1100 -150 {}
N 1100 -150 1180 -150 {}
N 1220 -120 1220 10 {}
N 1220 10 1220 190 {}
N 1220 190 1220 220 {}
N 1220 10 1400 10 {}
C {lab_pin.sym} 1180 250 0 0 {name=l19 sig_type=std_logic lab=IBIAS}
N 620 10 1000 10 {}
N 1000 10 1000 30 {}
C {lab_wire.sym} 1000 110 3 0 {name=l20 sig_type=std_logic lab=zero}
N 1000 90 1000 130 {}
N 1000 190 1220 190 {}
