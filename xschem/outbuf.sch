v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 120 0 0 {name=p4 lab=EN_B}
C {ipin.sym} -400 160 0 0 {name=p5 lab=IBIAS}
C {ipin.sym} -400 180 0 0 {name=p9 lab=VCM}
C {ipin.sym} -400 200 0 0 {name=p6 lab=INP}
C {ipin.sym} -400 240 0 0 {name=p7 lab=INN}
C {opin.sym} -400 280 0 0 {name=p8 lab=OUT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=MB0 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} 20 430 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=l3 lab=IBIAS}
C {lab_pin.sym} 20 400 0 1 {name=l4 lab=VSS}
T {input diode, fixed by the bias interface} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 400 0 0 {name=MB1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 370 0 1 {name=l5 lab=VBP}
C {lab_pin.sym} 440 430 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 400 400 0 0 {name=l7 lab=IBIAS}
C {lab_pin.sym} 440 400 0 1 {name=l8 lab=VSS}
T {copy of IBIAS for the tail reference} 480 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 400 0 0 {name=MB2 L=2 W=25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 370 0 1 {name=l9 lab=AVDD}
C {lab_pin.sym} 860 430 0 1 {name=l10 lab=VBP}
C {lab_pin.sym} 820 400 0 0 {name=l11 lab=VBP}
C {lab_pin.sym} 860 400 0 1 {name=l12 lab=AVDD}
T {tail reference, low Vdsat for the PMOS tail} 900 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 400 0 0 {name=MB3 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 370 0 1 {name=l13 lab=VBT}
C {lab_pin.sym} 1280 430 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 1240 400 0 0 {name=l15 lab=IBIAS}
C {lab_pin.sym} 1280 400 0 1 {name=l16 lab=VSS}
T {copy of IBIAS for the fold reference} 1320 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 400 0 0 {name=MB4 L=12 W=64 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1700 370 0 1 {name=l17 lab=SB4}
C {lab_pin.sym} 1700 430 0 1 {name=l18 lab=VBT}
C {lab_pin.sym} 1660 400 0 0 {name=l19 lab=VBT}
C {lab_pin.sym} 1700 400 0 1 {name=l20 lab=AVDD}
T {fold reference, half of MP3 so each fold source carries two IBIAS and never starves on a step,
its source switched by MX11 so that VBT can start from VSS} 1740 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 400 0 0 {name=MB5 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 370 0 1 {name=l21 lab=VCP}
C {lab_pin.sym} 2120 430 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 2080 400 0 0 {name=l23 lab=IBIAS}
C {lab_pin.sym} 2120 400 0 1 {name=l24 lab=VSS}
T {copy of IBIAS for the PMOS cascode bias} 2160 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 620 0 0 {name=MB6 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 590 0 1 {name=l25 lab=AVDD}
C {lab_pin.sym} 20 650 0 1 {name=l26 lab=VCP}
C {lab_pin.sym} -20 620 0 0 {name=l27 lab=VCP}
C {lab_pin.sym} 20 620 0 1 {name=l28 lab=AVDD}
T {low W/L so the fold sources keep their Vdsat} 60 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 620 0 0 {name=MB7 L=2 W=25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 590 0 1 {name=l29 lab=AVDD}
C {lab_pin.sym} 440 650 0 1 {name=l30 lab=VCN}
C {lab_pin.sym} 400 620 0 0 {name=l31 lab=VBP}
C {lab_pin.sym} 440 620 0 1 {name=l32 lab=AVDD}
T {copy of the tail reference} 480 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 620 0 0 {name=MB8 L=6 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 590 0 1 {name=l33 lab=VCN}
C {lab_pin.sym} 860 650 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 820 620 0 0 {name=l35 lab=VCN}
C {lab_pin.sym} 860 620 0 1 {name=l36 lab=VSS}
T {long so C1 and C2 clear the mirror Vdsat at slow_cold} 900 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 620 0 0 {name=MB9 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 590 0 1 {name=l37 lab=VABP}
C {lab_pin.sym} 1280 650 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 1240 620 0 0 {name=l39 lab=IBIAS}
C {lab_pin.sym} 1280 620 0 1 {name=l40 lab=VSS}
T {sink for the PMOS class-AB stack} 1320 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 620 0 0 {name=MB10 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1700 590 0 1 {name=l41 lab=AVDD}
C {lab_pin.sym} 1700 650 0 1 {name=l42 lab=XP}
C {lab_pin.sym} 1660 620 0 0 {name=l43 lab=XP}
C {lab_pin.sym} 1700 620 0 1 {name=l44 lab=AVDD}
T {replica of MPO at 1/10 density} 1740 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 620 0 0 {name=MB11 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 590 0 1 {name=l45 lab=XP}
C {lab_pin.sym} 2120 650 0 1 {name=l46 lab=VABP}
C {lab_pin.sym} 2080 620 0 0 {name=l47 lab=VABP}
C {lab_pin.sym} 2120 620 0 1 {name=l48 lab=XP}
T {replica of MP8} 2160 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 840 0 0 {name=MB12 L=2 W=25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l49 lab=AVDD}
C {lab_pin.sym} 20 870 0 1 {name=l50 lab=VABN}
C {lab_pin.sym} -20 840 0 0 {name=l51 lab=VBP}
C {lab_pin.sym} 20 840 0 1 {name=l52 lab=AVDD}
T {source for the NMOS class-AB stack} 60 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 840 0 0 {name=MB13 L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 810 0 1 {name=l53 lab=XN}
C {lab_pin.sym} 440 870 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 400 840 0 0 {name=l55 lab=XN}
C {lab_pin.sym} 440 840 0 1 {name=l56 lab=VSS}
T {replica of MNO at 1/10 density} 480 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 840 0 0 {name=MB14 L=1 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 810 0 1 {name=l57 lab=VABN}
C {lab_pin.sym} 860 870 0 1 {name=l58 lab=XN}
C {lab_pin.sym} 820 840 0 0 {name=l59 lab=VABN}
C {lab_pin.sym} 860 840 0 1 {name=l60 lab=VSS}
T {replica of MN8} 900 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 1060 0 0 {name=MP0 L=2 W=100 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 1030 0 1 {name=l79 lab=AVDD}
C {lab_pin.sym} 860 1090 0 1 {name=l80 lab=TP}
C {lab_pin.sym} 820 1060 0 0 {name=l81 lab=VBP}
C {lab_pin.sym} 860 1060 0 1 {name=l82 lab=AVDD}
T {4x tail, low Vdsat for the PMOS pair range} 900 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 1060 0 0 {name=RP1 W=2.85 L=21.88 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 1030 0 1 {name=l83 lab=TP}
C {lab_pin.sym} 1260 1090 0 1 {name=l84 lab=SP1}
C {lab_pin.sym} 1240 1060 0 0 {name=l85 lab=VSS}
T {degeneration, trades gm for slew, 2.6 kOhm at 2.85 um for matching} 1300 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 1060 0 0 {name=RP2 W=2.85 L=21.88 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 1030 0 1 {name=l86 lab=TP}
C {lab_pin.sym} 1680 1090 0 1 {name=l87 lab=SP2}
C {lab_pin.sym} 1660 1060 0 0 {name=l88 lab=VSS}
T {degeneration, trades gm for slew, 2.6 kOhm at 2.85 um for matching} 1720 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 1060 0 0 {name=MP1 L=2 W=300 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 1030 0 1 {name=l89 lab=SP1}
C {lab_pin.sym} 2120 1090 0 1 {name=l90 lab=C1}
C {lab_pin.sym} 2080 1060 0 0 {name=l91 lab=INN}
C {lab_pin.sym} 2120 1060 0 1 {name=l92 lab=TP}
T {large area for 0.7 mV offset} 2160 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1280 0 0 {name=MP2 L=2 W=300 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l93 lab=SP2}
C {lab_pin.sym} 20 1310 0 1 {name=l94 lab=C2}
C {lab_pin.sym} -20 1280 0 0 {name=l95 lab=INP}
C {lab_pin.sym} 20 1280 0 1 {name=l96 lab=TP}
T {large area for 0.7 mV offset} 60 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 1280 0 0 {name=MSW L=1 W=100 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 1250 0 1 {name=l97 lab=TP}
C {lab_pin.sym} 440 1310 0 1 {name=l98 lab=TD}
C {lab_pin.sym} 400 1280 0 0 {name=l99 lab=VCM}
C {lab_pin.sym} 440 1280 0 1 {name=l100 lab=TP}
T {wide for a sharp crossover at VCM} 480 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 1280 0 0 {name=MND L=2 W=40 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 1250 0 1 {name=l101 lab=TD}
C {lab_pin.sym} 860 1310 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 820 1280 0 0 {name=l103 lab=TD}
C {lab_pin.sym} 860 1280 0 1 {name=l104 lab=VSS}
T {steering mirror input} 900 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 1280 0 0 {name=MNT L=2 W=40 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 1250 0 1 {name=l105 lab=TN}
C {lab_pin.sym} 1280 1310 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 1240 1280 0 0 {name=l107 lab=TD}
C {lab_pin.sym} 1280 1280 0 1 {name=l108 lab=VSS}
T {NMOS tail, low Vdsat for the NMOS pair range} 1320 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 1280 0 0 {name=MNF L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1700 1250 0 1 {name=l109 lab=VBT}
C {lab_pin.sym} 1700 1310 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 1660 1280 0 0 {name=l111 lab=TD}
C {lab_pin.sym} 1700 1280 0 1 {name=l112 lab=VSS}
T {a quarter of the NMOS tail into the fold reference, half of it at each fold source} 1740 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 1280 0 0 {name=RN1 W=2.85 L=21.88 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 1250 0 1 {name=l113 lab=SN1}
C {lab_pin.sym} 2100 1310 0 1 {name=l114 lab=TN}
C {lab_pin.sym} 2080 1280 0 0 {name=l115 lab=VSS}
T {degeneration, trades gm for slew, 2.6 kOhm at 2.85 um for matching} 2140 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1500 0 0 {name=RN2 W=2.85 L=21.88 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1470 0 1 {name=l116 lab=SN2}
C {lab_pin.sym} 0 1530 0 1 {name=l117 lab=TN}
C {lab_pin.sym} -20 1500 0 0 {name=l118 lab=VSS}
T {degeneration, trades gm for slew, 2.6 kOhm at 2.85 um for matching} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 1500 0 0 {name=MN1 L=2 W=200 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 1470 0 1 {name=l119 lab=A1}
C {lab_pin.sym} 440 1530 0 1 {name=l120 lab=SN1}
C {lab_pin.sym} 400 1500 0 0 {name=l121 lab=INN}
C {lab_pin.sym} 440 1500 0 1 {name=l122 lab=VSS}
T {large area for 0.6 mV offset} 480 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 1500 0 0 {name=MN2 L=2 W=200 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 1470 0 1 {name=l123 lab=A2}
C {lab_pin.sym} 860 1530 0 1 {name=l124 lab=SN2}
C {lab_pin.sym} 820 1500 0 0 {name=l125 lab=INP}
C {lab_pin.sym} 860 1500 0 1 {name=l126 lab=VSS}
T {large area for 0.6 mV offset} 900 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 1500 0 0 {name=MP3 L=12 W=128 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 1470 0 1 {name=l127 lab=AVDD}
C {lab_pin.sym} 1280 1530 0 1 {name=l128 lab=A1}
C {lab_pin.sym} 1240 1500 0 0 {name=l129 lab=VBT}
C {lab_pin.sym} 1280 1500 0 1 {name=l130 lab=AVDD}
T {fold source, W/L for saturation at fast_hot, area for matching} 1320 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 1500 0 0 {name=MP4 L=12 W=128 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1700 1470 0 1 {name=l131 lab=AVDD}
C {lab_pin.sym} 1700 1530 0 1 {name=l132 lab=A2}
C {lab_pin.sym} 1660 1500 0 0 {name=l133 lab=VBT}
C {lab_pin.sym} 1700 1500 0 1 {name=l134 lab=AVDD}
T {fold source, W/L for saturation at fast_hot, area for matching} 1740 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 1500 0 0 {name=MP5 L=1 W=120 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 1470 0 1 {name=l135 lab=A1}
C {lab_pin.sym} 2120 1530 0 1 {name=l136 lab=B1}
C {lab_pin.sym} 2080 1500 0 0 {name=l137 lab=VCP}
C {lab_pin.sym} 2120 1500 0 1 {name=l138 lab=AVDD}
T {cascode, low Vdsat under GP at fast_hot} 2160 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1720 0 0 {name=MP6 L=1 W=120 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1690 0 1 {name=l139 lab=A2}
C {lab_pin.sym} 20 1750 0 1 {name=l140 lab=GP}
C {lab_pin.sym} -20 1720 0 0 {name=l141 lab=VCP}
C {lab_pin.sym} 20 1720 0 1 {name=l142 lab=AVDD}
T {cascode, low Vdsat under GP at fast_hot} 60 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 1720 0 0 {name=MP7 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 1690 0 1 {name=l143 lab=B1}
C {lab_pin.sym} 440 1750 0 1 {name=l144 lab=D1}
C {lab_pin.sym} 400 1720 0 0 {name=l145 lab=VABP}
C {lab_pin.sym} 440 1720 0 1 {name=l146 lab=B1}
T {floating source, copy of MP8} 480 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 1720 0 0 {name=MN7 L=1 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 1690 0 1 {name=l147 lab=B1}
C {lab_pin.sym} 860 1750 0 1 {name=l148 lab=D1}
C {lab_pin.sym} 820 1720 0 0 {name=l149 lab=VABN}
C {lab_pin.sym} 860 1720 0 1 {name=l150 lab=VSS}
T {floating source, copy of MN8} 900 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 1720 0 0 {name=MP8 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 1690 0 1 {name=l151 lab=GP}
C {lab_pin.sym} 1280 1750 0 1 {name=l152 lab=GN}
C {lab_pin.sym} 1240 1720 0 0 {name=l153 lab=VABP}
C {lab_pin.sym} 1280 1720 0 1 {name=l154 lab=GP}
T {class-AB control} 1320 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 1720 0 0 {name=MN8 L=1 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1700 1690 0 1 {name=l155 lab=GP}
C {lab_pin.sym} 1700 1750 0 1 {name=l156 lab=GN}
C {lab_pin.sym} 1660 1720 0 0 {name=l157 lab=VABN}
C {lab_pin.sym} 1700 1720 0 1 {name=l158 lab=VSS}
T {class-AB control} 1740 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 1720 0 0 {name=MN9 L=1 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 1690 0 1 {name=l159 lab=D1}
C {lab_pin.sym} 2120 1750 0 1 {name=l160 lab=C1}
C {lab_pin.sym} 2080 1720 0 0 {name=l161 lab=VCN}
C {lab_pin.sym} 2120 1720 0 1 {name=l162 lab=VSS}
T {cascode, low Vdsat over C1 at fast_hot} 2160 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1940 0 0 {name=MN10 L=1 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1910 0 1 {name=l163 lab=GN}
C {lab_pin.sym} 20 1970 0 1 {name=l164 lab=C2}
C {lab_pin.sym} -20 1940 0 0 {name=l165 lab=VCN}
C {lab_pin.sym} 20 1940 0 1 {name=l166 lab=VSS}
T {cascode, low Vdsat over C2 at fast_hot} 60 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 1940 0 0 {name=MN11 L=3 W=30 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 1910 0 1 {name=l167 lab=C1}
C {lab_pin.sym} 440 1970 0 1 {name=l168 lab=VSS}
C {lab_pin.sym} 400 1940 0 0 {name=l169 lab=D1}
C {lab_pin.sym} 440 1940 0 1 {name=l170 lab=VSS}
T {mirror, small gate keeps the D1 pole above the crossover} 480 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 1940 0 0 {name=MN12 L=3 W=30 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 1910 0 1 {name=l171 lab=C2}
C {lab_pin.sym} 860 1970 0 1 {name=l172 lab=VSS}
C {lab_pin.sym} 820 1940 0 0 {name=l173 lab=D1}
C {lab_pin.sym} 860 1940 0 1 {name=l174 lab=VSS}
T {mirror, small gate keeps the D1 pole above the crossover} 900 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 1940 0 0 {name=MPO L=0.5 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 1910 0 1 {name=l175 lab=AVDD}
C {lab_pin.sym} 1280 1970 0 1 {name=l176 lab=OUT}
C {lab_pin.sym} 1240 1940 0 0 {name=l177 lab=GP}
C {lab_pin.sym} 1280 1940 0 1 {name=l178 lab=AVDD}
T {output source, 10x MB10 for about 130 uA idle} 1320 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 1940 0 0 {name=MNO L=0.5 W=30 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1700 1910 0 1 {name=l179 lab=OUT}
C {lab_pin.sym} 1700 1970 0 1 {name=l180 lab=VSS}
C {lab_pin.sym} 1660 1940 0 0 {name=l181 lab=GN}
C {lab_pin.sym} 1700 1940 0 1 {name=l182 lab=VSS}
T {output sink, 10x MB13 for about 130 uA idle} 1740 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1940 0 0 {name=CC1 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 1910 0 1 {name=l183 lab=OUT}
C {lab_pin.sym} 2100 1970 0 1 {name=l184 lab=A2}
T {cascode Miller into the fold node, sized for PM at the mid-scale gm} 2140 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2160 0 0 {name=CC2 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2130 0 1 {name=l185 lab=OUT}
C {lab_pin.sym} 0 2190 0 1 {name=l186 lab=C2}
T {cascode Miller into the fold node, sized for PM at the mid-scale gm} 40 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 2160 0 0 {name=MX0 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 2130 0 1 {name=l187 lab=IBIAS}
C {lab_pin.sym} 440 2190 0 1 {name=l188 lab=VSS}
C {lab_pin.sym} 400 2160 0 0 {name=l189 lab=EN_B}
C {lab_pin.sym} 440 2160 0 1 {name=l190 lab=VSS}
T {holds every NMOS mirror off} 480 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 2160 0 0 {name=MX1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 2130 0 1 {name=l191 lab=AVDD}
C {lab_pin.sym} 860 2190 0 1 {name=l192 lab=VBP}
C {lab_pin.sym} 820 2160 0 0 {name=l193 lab=EN}
C {lab_pin.sym} 860 2160 0 1 {name=l194 lab=AVDD}
T {holds the tail and its copies off} 900 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 2160 0 0 {name=MX2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 2130 0 1 {name=l195 lab=VBT}
C {lab_pin.sym} 1280 2190 0 1 {name=l196 lab=VSS}
C {lab_pin.sym} 1240 2160 0 0 {name=l197 lab=EN_B}
C {lab_pin.sym} 1280 2160 0 1 {name=l198 lab=VSS}
T {holds VBT low, so that the fold reference starts from full drive} 1320 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2580 2160 0 0 {name=MX11 L=0.5 W=100 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2600 2130 0 1 {name=l240 lab=AVDD}
C {lab_pin.sym} 2600 2190 0 1 {name=l241 lab=SB4}
C {lab_pin.sym} 2560 2160 0 0 {name=l242 lab=EN_B}
C {lab_pin.sym} 2600 2160 0 1 {name=l243 lab=AVDD}
T {cuts the fold reference from AVDD, wide so its drop is a few mV} 2640 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 2160 0 0 {name=MX3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1700 2130 0 1 {name=l199 lab=AVDD}
C {lab_pin.sym} 1700 2190 0 1 {name=l200 lab=VCP}
C {lab_pin.sym} 1660 2160 0 0 {name=l201 lab=EN}
C {lab_pin.sym} 1700 2160 0 1 {name=l202 lab=AVDD}
T {cascode gate to its off rail} 1740 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 2160 0 0 {name=MX4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 2130 0 1 {name=l203 lab=VCN}
C {lab_pin.sym} 2120 2190 0 1 {name=l204 lab=VSS}
C {lab_pin.sym} 2080 2160 0 0 {name=l205 lab=EN_B}
C {lab_pin.sym} 2120 2160 0 1 {name=l206 lab=VSS}
T {cascode gate to its off rail} 2160 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2380 0 0 {name=MX5 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2350 0 1 {name=l207 lab=AVDD}
C {lab_pin.sym} 20 2410 0 1 {name=l208 lab=VABP}
C {lab_pin.sym} -20 2380 0 0 {name=l209 lab=EN}
C {lab_pin.sym} 20 2380 0 1 {name=l210 lab=AVDD}
T {turns MP7 and MP8 off} 60 2420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 2380 0 0 {name=MX6 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 2350 0 1 {name=l211 lab=VABN}
C {lab_pin.sym} 440 2410 0 1 {name=l212 lab=VSS}
C {lab_pin.sym} 400 2380 0 0 {name=l213 lab=EN_B}
C {lab_pin.sym} 440 2380 0 1 {name=l214 lab=VSS}
T {turns MN7 and MN8 off} 480 2420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 2380 0 0 {name=MX7 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 2350 0 1 {name=l215 lab=AVDD}
C {lab_pin.sym} 860 2410 0 1 {name=l216 lab=GP}
C {lab_pin.sym} 820 2380 0 0 {name=l217 lab=EN}
C {lab_pin.sym} 860 2380 0 1 {name=l218 lab=AVDD}
T {output source off} 900 2420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 2380 0 0 {name=MX8 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 2350 0 1 {name=l219 lab=GN}
C {lab_pin.sym} 1280 2410 0 1 {name=l220 lab=VSS}
C {lab_pin.sym} 1240 2380 0 0 {name=l221 lab=EN_B}
C {lab_pin.sym} 1280 2380 0 1 {name=l222 lab=VSS}
T {output sink off} 1320 2420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 2380 0 0 {name=MX9 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1700 2350 0 1 {name=l223 lab=D1}
C {lab_pin.sym} 1700 2410 0 1 {name=l224 lab=VSS}
C {lab_pin.sym} 1660 2380 0 0 {name=l225 lab=EN_B}
C {lab_pin.sym} 1700 2380 0 1 {name=l226 lab=VSS}
T {mirror off} 1740 2420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 2380 0 0 {name=MX10 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 2350 0 1 {name=l227 lab=OUT}
C {lab_pin.sym} 2120 2410 0 1 {name=l228 lab=VSS}
C {lab_pin.sym} 2080 2380 0 0 {name=l229 lab=EN_B}
C {lab_pin.sym} 2120 2380 0 1 {name=l230 lab=VSS}
T {pulls VOUT to VSS} 2160 2420 0 0 0.2 0.2 {}
