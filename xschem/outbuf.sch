v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1900 -600 0 1 {name=p1 lab=AVDD}
C {iopin.sym} -1900 700 0 1 {name=p2 lab=VSS}
C {ipin.sym} -1900 -200 0 0 {name=p3 lab=EN}
C {ipin.sym} -1900 -100 0 0 {name=p4 lab=EN_B}
C {ipin.sym} -1900 -50 0 0 {name=p10 lab=RANGE}
C {ipin.sym} -1900 -25 0 0 {name=p11 lab=RANGE_B}
C {ipin.sym} -1900 400 0 0 {name=p5 lab=IBIAS}
C {ipin.sym} -1900 0 0 0 {name=p9 lab=VCM}
C {ipin.sym} -1900 100 0 0 {name=p6 lab=INP}
C {ipin.sym} -1900 200 0 0 {name=p7 lab=INN}
C {opin.sym} 3300 -200 0 0 {name=p8 lab=OUT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1480 500 0 1 {name=MB0 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {input diode, fixed by the bias interface} -1440 425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1220 500 0 0 {name=MB1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {copy of IBIAS for the tail reference} -1180 425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1180 -500 0 1 {name=MB2 L=2 W=25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {tail reference, low Vdsat for the PMOS tail} -1140 -575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -320 500 0 0 {name=MB3 L=2 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {1.5 IBIAS into the fold reference} -280 425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -320 -350 0 0 {name=MB4 L=12 W=64 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {fold reference, half of MP3 so each fold source carries three IBIAS, which keeps MN10 on in a falling slew,
its source switched by MX11 so that VBT can start from VSS} -280 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -20 500 0 0 {name=MB5 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {copy of IBIAS for the PMOS cascode bias} 20 425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -20 -500 0 0 {name=MB6 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {low W/L so the fold sources keep their Vdsat} 20 -575 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -920 -500 0 0 {name=MB7 L=2 W=25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {copy of the tail reference} -880 -575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -920 500 0 0 {name=MB8 L=6 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {long so C1 and C2 clear the mirror Vdsat at slow_cold} -880 425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 280 500 0 0 {name=MB9 L=2 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {sink for the PMOS class-AB stack, 1.5 IBIAS like MP8} 320 425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 -500 0 0 {name=MB10 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {replica of MPO at 1/10 density} 320 -575 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 -350 0 0 {name=MB11 L=1 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {replica of MP8} 320 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -620 -500 0 0 {name=MB12 L=2 W=37.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {source for the NMOS class-AB stack, 1.5 IBIAS like MN8} -580 -575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -620 500 0 0 {name=MB13 L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {replica of MNO at 1/10 density} -580 425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -620 250 0 0 {name=MB14 L=1 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {replica of MN8} -580 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 -500 0 0 {name=MP0 L=2 W=150 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {6x tail for the slew current, low Vdsat for the PMOS pair range} 820 -575 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 -380 0 0 {name=RP1 W=2.85 L=21.88 model=res_high_po spiceprefix=X mult=1}
T {degeneration, trades gm for slew, 2.6 kOhm at 2.85 um for matching} 320 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -380 0 0 {name=RP2 W=2.85 L=21.88 model=res_high_po spiceprefix=X mult=1}
T {degeneration, trades gm for slew, 2.6 kOhm at 2.85 um for matching} 1250 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 680 -260 0 0 {name=MP1 L=2 W=300 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {large area, so the pair adds little to the offset} 330 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1020 -260 0 1 {name=MP2 L=2 W=300 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {large area, so the pair adds little to the offset} 780 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1130 -380 0 0 {name=MSW L=1 W=100 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {wide for a sharp crossover at VCM} 1170 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1130 520 0 0 {name=MND L=1 W=40 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {steering mirror input, same as MNT} 1170 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 870 520 0 1 {name=MNT L=1 W=40 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {NMOS tail, W/L 40 for a low Vdsat at the bottom of range 1, where the pair takes the whole tail,
at L=1 to keep the gate on TD small for the handover in range 0} 910 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1330 520 0 0 {name=MNF L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {a quarter of the NMOS tail into the fold reference, half of it at each fold source} 1480 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 360 0 0 {name=RN1 W=2.85 L=21.88 model=res_high_po spiceprefix=X mult=1}
T {degeneration, trades gm for slew, 2.6 kOhm at 2.85 um for matching} 320 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 360 0 0 {name=RN2 W=2.85 L=21.88 model=res_high_po spiceprefix=X mult=1}
T {degeneration, trades gm for slew, 2.6 kOhm at 2.85 um for matching} 1250 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 250 0 0 {name=MN1 L=2 W=200 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {large area, so the pair adds little to the offset} 330 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1020 250 0 1 {name=MN2 L=2 W=200 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {large area, so the pair adds little to the offset} 780 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1620 -500 0 1 {name=MP3 L=12 W=128 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {fold source, W/L for saturation at fast_hot, area for matching} 1660 -575 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2080 -500 0 0 {name=MP4 L=12 W=128 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {fold source, W/L for saturation at fast_hot, area for matching} 2120 -575 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1620 -350 0 1 {name=MP5 L=1 W=120 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {cascode, low Vdsat under GP at fast_hot} 1660 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2080 -350 0 0 {name=MP6 L=1 W=120 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {cascode, low Vdsat under GP at fast_hot} 2120 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1620 -200 0 1 {name=MP7 L=1 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {floating source, copy of MP8, keeps MP5 saturated at fast_hot} 1660 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 -200 0 1 {name=MN7 L=1 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {floating source, copy of MN8} 1300 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2080 -200 0 0 {name=MP8 L=1 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {class-AB control, wide for a low Vsg, so MP6 stays saturated at fast_hot} 2120 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2240 -200 0 0 {name=MN8 L=1 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {class-AB control} 2280 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1620 -50 0 1 {name=MN9 L=1 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {cascode, low Vdsat over C1 at fast_hot} 1660 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2080 -50 0 0 {name=MN10 L=1 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {cascode, low Vdsat over C2 at fast_hot} 2120 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1620 150 0 1 {name=MN11 L=3 W=30 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {mirror, small gate keeps the D1 pole above the crossover} 1660 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2080 150 0 0 {name=MN12 L=3 W=30 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {mirror, small gate keeps the D1 pole above the crossover} 2120 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2580 -260 0 0 {name=MPO L=0.5 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {output source, 10x MB10 sets the idle current} 2620 -335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2580 -140 0 0 {name=MNO L=0.5 W=30 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {output sink, 10x MB13 sets the idle current} 2620 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -290 2 0 {name=CC1 model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
T {cascode Miller into the fold node, sized for the margin where both pairs conduct} 3040 -365 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -110 0 0 {name=CC2 model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
T {cascode Miller into the fold node, sized for the margin where both pairs conduct} 3040 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 870 0 0 {name=MX0 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {holds every NMOS mirror off} -160 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1400 870 0 0 {name=MX1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {holds the tail and its copies off} -1360 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 870 0 0 {name=MX2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {holds VBT low, so that the fold reference starts from full drive} 140 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -320 -500 0 0 {name=MX11 L=0.5 W=100 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {cuts the fold reference from AVDD, wide so its drop is a few mV} -280 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1100 870 0 0 {name=MX3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {cascode gate to its off rail} -1060 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 870 0 0 {name=MX4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {cascode gate to its off rail} 440 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -800 870 0 0 {name=MX5 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {turns MP7 and MP8 off} -760 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 870 0 0 {name=MX6 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {turns MN7 and MN8 off} 740 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -500 870 0 0 {name=MX7 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {output source off} -460 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 870 0 0 {name=MX8 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {output sink off} 1040 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 870 0 0 {name=MX9 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {mirror off} 1340 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3130 0 0 0 {name=MX10 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {pulls VOUT to VSS} 3170 40 0 0 0.2 0.2 {}
N -1900 400 -1500 400 {}
N -1500 400 -1500 440 {}
N -1500 440 -1500 470 {}
N -1460 500 -1420 500 {}
N -1420 500 -1240 500 {}
N -1420 500 -1420 440 {}
N -1420 440 -1500 440 {}
C {lab_wire.sym} -1300 500 0 0 {name=l1 sig_type=std_logic lab=IBIAS}
N -1200 -470 -1200 -440 {}
N -1200 -440 -1200 470 {}
N -1160 -500 -1120 -500 {}
N -1120 -500 -940 -500 {}
N -1120 -500 -1120 -440 {}
N -1120 -440 -1200 -440 {}
C {lab_wire.sym} -1000 -500 0 0 {name=l2 sig_type=std_logic lab=VBP}
N -900 -470 -900 440 {}
N -900 440 -900 470 {}
N -940 500 -960 500 {}
N -960 500 -960 440 {}
N -960 440 -900 440 {}
C {lab_wire.sym} -900 0 3 0 {name=l3 sig_type=std_logic lab=VCN}
C {lab_pin.sym} -640 -500 0 0 {name=l4 sig_type=std_logic lab=VBP}
N -600 -470 -600 190 {}
N -600 190 -600 220 {}
N -640 250 -660 250 {}
N -660 250 -660 190 {}
N -660 190 -600 190 {}
C {lab_wire.sym} -600 0 3 0 {name=l5 sig_type=std_logic lab=VABN}
N -600 280 -600 440 {}
N -600 440 -600 470 {}
N -640 500 -660 500 {}
N -660 500 -660 440 {}
N -660 440 -600 440 {}
C {lab_wire.sym} -600 380 3 0 {name=l6 sig_type=std_logic lab=XN}
C {lab_pin.sym} -340 500 0 0 {name=l7 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -340 -500 0 0 {name=l8 sig_type=std_logic lab=EN_B}
N -300 -470 -300 -380 {}
C {lab_wire.sym} -300 -400 3 0 {name=l9 sig_type=std_logic lab=SB4}
N -300 -320 -300 -290 {}
N -300 -290 -300 470 {}
N -340 -350 -360 -350 {}
N -360 -350 -360 -290 {}
N -360 -290 -300 -290 {}
C {lab_wire.sym} -300 0 3 0 {name=l10 sig_type=std_logic lab=VBT}
C {lab_pin.sym} -40 500 0 0 {name=l11 sig_type=std_logic lab=IBIAS}
N 0 -470 0 -440 {}
N 0 -440 0 470 {}
N -40 -500 -60 -500 {}
N -60 -500 -60 -440 {}
N -60 -440 0 -440 {}
C {lab_wire.sym} 0 0 3 0 {name=l12 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 260 500 0 0 {name=l13 sig_type=std_logic lab=IBIAS}
N 300 -470 300 -440 {}
N 300 -440 300 -380 {}
N 260 -500 240 -500 {}
N 240 -500 240 -440 {}
N 240 -440 300 -440 {}
C {lab_wire.sym} 300 -400 3 0 {name=l14 sig_type=std_logic lab=XP}
N 300 -320 300 -290 {}
N 300 -290 300 470 {}
N 260 -350 240 -350 {}
N 240 -350 240 -290 {}
N 240 -290 300 -290 {}
C {lab_wire.sym} 300 0 3 0 {name=l15 sig_type=std_logic lab=VABP}
C {lab_pin.sym} 300 -350 0 1 {name=l16 sig_type=std_logic lab=XP}
C {lab_pin.sym} 760 -500 0 0 {name=l17 sig_type=std_logic lab=VBP}
N 800 -470 800 -440 {}
N 700 -440 800 -440 {}
N 800 -440 1000 -440 {}
N 1000 -440 1150 -440 {}
N 700 -440 700 -410 {}
N 1000 -440 1000 -410 {}
N 1150 -440 1150 -410 {}
C {lab_wire.sym} 760 -440 0 0 {name=l18 sig_type=std_logic lab=TP}
N 700 -350 700 -290 {}
N 1000 -350 1000 -290 {}
C {lab_wire.sym} 700 -300 3 0 {name=l19 sig_type=std_logic lab=SP1}
C {lab_wire.sym} 1000 -300 3 0 {name=l20 sig_type=std_logic lab=SP2}
C {lab_pin.sym} 660 -260 0 0 {name=l21 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1040 -260 0 1 {name=l22 sig_type=std_logic lab=INP}
C {lab_pin.sym} 700 -260 0 1 {name=l23 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1000 -260 0 0 {name=l24 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1150 -380 0 1 {name=l25 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1110 -380 0 0 {name=l26 sig_type=std_logic lab=STEER}
N 700 -230 700 -190 {}
C {lab_pin.sym} 700 -190 0 1 {name=l27 sig_type=std_logic lab=C1}
N 1000 -230 1000 -190 {}
C {lab_pin.sym} 1000 -190 0 0 {name=l28 sig_type=std_logic lab=C2}
N 1150 -350 1150 460 {}
N 1150 460 1150 490 {}
C {lab_wire.sym} 1150 0 3 0 {name=l29 sig_type=std_logic lab=TD}
N 890 520 1090 520 {}
N 1090 520 1110 520 {}
N 1090 520 1090 460 {}
N 1090 460 1150 460 {}
C {lab_pin.sym} 660 250 0 0 {name=l30 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1040 250 0 1 {name=l31 sig_type=std_logic lab=INP}
N 700 220 700 180 {}
C {lab_pin.sym} 700 180 0 1 {name=l32 sig_type=std_logic lab=A1}
N 1000 220 1000 180 {}
C {lab_pin.sym} 1000 180 0 0 {name=l33 sig_type=std_logic lab=A2}
N 700 280 700 330 {}
N 1000 280 1000 330 {}
C {lab_wire.sym} 700 320 3 0 {name=l34 sig_type=std_logic lab=SN1}
C {lab_wire.sym} 1000 320 3 0 {name=l35 sig_type=std_logic lab=SN2}
N 700 390 700 430 {}
N 700 430 850 430 {}
N 850 430 1000 430 {}
N 1000 430 1000 390 {}
N 850 430 850 490 {}
C {lab_wire.sym} 940 430 0 0 {name=l36 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1310 520 0 0 {name=l37 sig_type=std_logic lab=TD}
N 1350 490 1350 450 {}
C {lab_pin.sym} 1350 450 0 1 {name=l38 sig_type=std_logic lab=VBT}
N 1640 -500 2060 -500 {}
C {lab_wire.sym} 1880 -500 0 0 {name=l39 sig_type=std_logic lab=VBT}
N 1640 -350 2060 -350 {}
C {lab_wire.sym} 1880 -350 0 0 {name=l40 sig_type=std_logic lab=VCP}
N 1640 -200 2060 -200 {}
C {lab_wire.sym} 1880 -200 0 0 {name=l41 sig_type=std_logic lab=VABP}
N 1640 -50 2060 -50 {}
C {lab_wire.sym} 1880 -50 0 0 {name=l42 sig_type=std_logic lab=VCN}
N 1640 150 2060 150 {}
C {lab_wire.sym} 1880 150 0 0 {name=l43 sig_type=std_logic lab=D1}
N 1600 -470 1600 -450 {}
N 1600 -450 1600 -380 {}
N 1600 -320 1600 -260 {}
N 1600 -260 1600 -230 {}
N 1600 -170 1600 -140 {}
N 1600 -140 1600 -110 {}
N 1600 -110 1600 -80 {}
N 1600 -20 1600 50 {}
N 1600 50 1600 120 {}
N 2100 -470 2100 -450 {}
N 2100 -450 2100 -380 {}
N 2100 -320 2100 -260 {}
N 2100 -260 2100 -230 {}
N 2100 -170 2100 -140 {}
N 2100 -140 2100 -80 {}
N 2100 -20 2100 50 {}
N 2100 50 2100 120 {}
N 1600 -450 1560 -450 {}
C {lab_pin.sym} 1560 -450 0 0 {name=l44 sig_type=std_logic lab=A1}
N 2100 -450 2140 -450 {}
C {lab_pin.sym} 2140 -450 0 1 {name=l45 sig_type=std_logic lab=A2}
N 1600 50 1560 50 {}
C {lab_pin.sym} 1560 50 0 0 {name=l46 sig_type=std_logic lab=C1}
N 2100 50 2140 50 {}
C {lab_pin.sym} 2140 50 0 1 {name=l47 sig_type=std_logic lab=C2}
N 1600 -260 1440 -260 {}
N 1440 -260 1440 -230 {}
N 1600 -140 1440 -140 {}
N 1440 -140 1440 -170 {}
C {lab_wire.sym} 1560 -260 0 0 {name=l48 sig_type=std_logic lab=B1}
C {lab_wire.sym} 1560 -140 0 0 {name=l49 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1480 -200 0 1 {name=l50 sig_type=std_logic lab=VABN}
C {lab_pin.sym} 2220 -200 0 0 {name=l51 sig_type=std_logic lab=VABN}
C {lab_pin.sym} 1600 -200 0 0 {name=l52 sig_type=std_logic lab=B1}
C {lab_pin.sym} 2100 -200 0 1 {name=l53 sig_type=std_logic lab=GP}
N 2100 -260 2260 -260 {}
N 2260 -260 2560 -260 {}
N 2260 -260 2260 -230 {}
N 2100 -140 2260 -140 {}
N 2260 -140 2560 -140 {}
N 2260 -140 2260 -170 {}
C {lab_wire.sym} 2400 -260 0 0 {name=l54 sig_type=std_logic lab=GP}
C {lab_wire.sym} 2400 -140 0 0 {name=l55 sig_type=std_logic lab=GN}
N 2600 -230 2600 -200 {}
N 2600 -200 2600 -170 {}
N 2600 -200 3000 -200 {}
N 3000 -200 3150 -200 {}
N 3150 -200 3300 -200 {}
N 3000 -260 3000 -200 {}
N 3000 -140 3000 -200 {}
C {lab_pin.sym} 3000 -320 0 0 {name=l56 sig_type=std_logic lab=A2}
C {lab_pin.sym} 3000 -80 0 0 {name=l57 sig_type=std_logic lab=C2}
N 3150 -30 3150 -200 {}
C {lab_pin.sym} 3110 0 0 0 {name=l58 sig_type=std_logic lab=EN_B}
N -1500 790 -1380 790 {}
N -1380 790 -1080 790 {}
N -1080 790 -780 790 {}
N -780 790 -480 790 {}
C {lab_pin.sym} -1500 790 0 0 {name=l59 sig_type=std_logic lab=AVDD}
N -1380 840 -1380 790 {}
N -1380 900 -1380 930 {}
C {lab_pin.sym} -1380 930 0 1 {name=l60 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -1420 870 0 0 {name=l61 sig_type=std_logic lab=EN}
N -1080 840 -1080 790 {}
N -1080 900 -1080 930 {}
C {lab_pin.sym} -1080 930 0 1 {name=l62 sig_type=std_logic lab=VCP}
C {lab_pin.sym} -1120 870 0 0 {name=l63 sig_type=std_logic lab=EN}
N -780 840 -780 790 {}
N -780 900 -780 930 {}
C {lab_pin.sym} -780 930 0 1 {name=l64 sig_type=std_logic lab=VABP}
C {lab_pin.sym} -820 870 0 0 {name=l65 sig_type=std_logic lab=EN}
N -480 840 -480 790 {}
N -480 900 -480 930 {}
C {lab_pin.sym} -480 930 0 1 {name=l66 sig_type=std_logic lab=GP}
C {lab_pin.sym} -520 870 0 0 {name=l67 sig_type=std_logic lab=EN}
N -180 970 120 970 {}
N 120 970 420 970 {}
N 420 970 720 970 {}
N 720 970 1020 970 {}
N 1020 970 1320 970 {}
N 1320 970 1450 970 {}
N 1450 970 1450 700 {}
N -180 900 -180 970 {}
N -180 840 -180 800 {}
C {lab_pin.sym} -180 800 0 1 {name=l68 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -220 870 0 0 {name=l69 sig_type=std_logic lab=EN_B}
N 120 900 120 970 {}
N 120 840 120 800 {}
C {lab_pin.sym} 120 800 0 1 {name=l70 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 80 870 0 0 {name=l71 sig_type=std_logic lab=EN_B}
N 420 900 420 970 {}
N 420 840 420 800 {}
C {lab_pin.sym} 420 800 0 1 {name=l72 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 380 870 0 0 {name=l73 sig_type=std_logic lab=EN_B}
N 720 900 720 970 {}
N 720 840 720 800 {}
C {lab_pin.sym} 720 800 0 1 {name=l74 sig_type=std_logic lab=VABN}
C {lab_pin.sym} 680 870 0 0 {name=l75 sig_type=std_logic lab=EN_B}
N 1020 900 1020 970 {}
N 1020 840 1020 800 {}
C {lab_pin.sym} 1020 800 0 1 {name=l76 sig_type=std_logic lab=GN}
C {lab_pin.sym} 980 870 0 0 {name=l77 sig_type=std_logic lab=EN_B}
N 1320 900 1320 970 {}
N 1320 840 1320 800 {}
C {lab_pin.sym} 1320 800 0 1 {name=l78 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1280 870 0 0 {name=l79 sig_type=std_logic lab=EN_B}
N -1200 -530 -1200 -600 {}
N -900 -530 -900 -600 {}
N -600 -530 -600 -600 {}
N -300 -530 -300 -600 {}
N 0 -530 0 -600 {}
N 300 -530 300 -600 {}
N 800 -530 800 -600 {}
N 1600 -530 1600 -600 {}
N 2100 -530 2100 -600 {}
N 2600 -290 2600 -600 {}
N -1500 530 -1500 700 {}
N -1200 530 -1200 700 {}
N -900 530 -900 700 {}
N -600 530 -600 700 {}
N -300 530 -300 700 {}
N 0 530 0 700 {}
N 300 530 300 700 {}
N 850 550 850 700 {}
N 1150 550 1150 700 {}
N 1350 550 1350 700 {}
N 1600 180 1600 700 {}
N 2100 180 2100 700 {}
N 2600 -110 2600 700 {}
N 3150 30 3150 700 {}
N -1900 -600 -1200 -600 {}
N -1200 -600 -900 -600 {}
N -900 -600 -600 -600 {}
N -600 -600 -300 -600 {}
N -300 -600 0 -600 {}
N 0 -600 300 -600 {}
N 300 -600 800 -600 {}
N 800 -600 1600 -600 {}
N 1600 -600 2100 -600 {}
N 2100 -600 2600 -600 {}
N -1900 700 -1500 700 {}
N -1500 700 -1200 700 {}
N -1200 700 -900 700 {}
N -900 700 -600 700 {}
N -600 700 -300 700 {}
N -300 700 0 700 {}
N 0 700 300 700 {}
N 300 700 850 700 {}
N 850 700 1150 700 {}
N 1150 700 1350 700 {}
N 1350 700 1450 700 {}
N 1450 700 1600 700 {}
N 1600 700 2100 700 {}
N 2100 700 2600 700 {}
N 2600 700 3150 700 {}
C {lab_pin.sym} -1200 -500 0 0 {name=l80 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -900 -500 0 1 {name=l81 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -600 -500 0 1 {name=l82 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -300 -500 0 1 {name=l83 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -300 -350 0 1 {name=l84 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 0 -500 0 1 {name=l85 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 300 -500 0 1 {name=l86 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 800 -500 0 1 {name=l87 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1600 -500 0 0 {name=l88 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2100 -500 0 1 {name=l89 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1600 -350 0 0 {name=l90 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2100 -350 0 1 {name=l91 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2600 -260 0 1 {name=l92 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -1380 870 0 1 {name=l93 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -1080 870 0 1 {name=l94 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -780 870 0 1 {name=l95 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -480 870 0 1 {name=l96 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -1500 500 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1200 500 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -900 500 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -600 500 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -600 250 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -300 500 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 500 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 500 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 850 520 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1150 520 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1350 520 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 250 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 250 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 -200 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2260 -200 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 -50 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 -50 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 150 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 150 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2600 -140 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3150 0 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 870 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 870 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 870 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 870 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 870 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 870 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 -380 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 -380 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 360 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 360 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3500 400 0 0 {name=MSN L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {passes VCM to the steering gate in range 0} 3540 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 370 0 1 {name=l201 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 3520 430 0 1 {name=l202 sig_type=std_logic lab=STEER}
C {lab_pin.sym} 3480 400 0 0 {name=l203 sig_type=std_logic lab=RANGE_B}
C {lab_pin.sym} 3520 400 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3500 600 0 0 {name=MSP L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {passes VCM to the steering gate in range 0} 3540 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 570 0 1 {name=l205 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 3520 630 0 1 {name=l206 sig_type=std_logic lab=STEER}
C {lab_pin.sym} 3480 600 0 0 {name=l207 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 3520 600 0 1 {name=l208 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3500 800 0 0 {name=MSL L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {steering gate to VSS in range 1, so the NMOS pair takes the whole tail} 3540 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 770 0 1 {name=l209 sig_type=std_logic lab=STEER}
C {lab_pin.sym} 3520 830 0 1 {name=l210 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3480 800 0 0 {name=l211 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 3520 800 0 1 {name=l212 sig_type=std_logic lab=VSS}
