v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 1 {name=p1 lab=AVDD}
C {iopin.sym} -600 -540 0 1 {name=p2 lab=VSS}
C {ipin.sym} -600 -480 0 0 {name=p3 lab=EN}
C {ipin.sym} -600 -420 0 0 {name=p4 lab=EN_B}
C {ipin.sym} -600 -360 0 0 {name=p5 lab=RANGE}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=RANGE_B}
C {ipin.sym} -600 -240 0 0 {name=p7 lab=VREFIN}
C {ipin.sym} -600 -180 0 0 {name=p8 lab=VCM}
C {opin.sym} 1400 -120 0 0 {name=p9 lab=OUT}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=RD1 W=0.69 L=107.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 430 0 1 {name=l1 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 0 370 0 1 {name=l2 sig_type=std_logic lab=D1}
C {lab_pin.sym} -20 400 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 120 400 0 0 {name=RD2 W=0.69 L=107.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 120 430 0 1 {name=l4 sig_type=std_logic lab=D1}
C {lab_pin.sym} 120 370 0 1 {name=l5 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 100 400 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 400 0 0 {name=RD3 W=0.69 L=107.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 430 0 1 {name=l7 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 240 370 0 1 {name=l8 sig_type=std_logic lab=D3}
C {lab_pin.sym} 220 400 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 360 400 0 0 {name=RD4 W=0.69 L=107.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 430 0 1 {name=l10 sig_type=std_logic lab=D3}
C {lab_pin.sym} 360 370 0 1 {name=l11 sig_type=std_logic lab=D4}
C {lab_pin.sym} 340 400 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 480 400 0 0 {name=RD5 W=0.69 L=107.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 430 0 1 {name=l13 sig_type=std_logic lab=D4}
C {lab_pin.sym} 480 370 0 1 {name=l14 sig_type=std_logic lab=D5}
C {lab_pin.sym} 460 400 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 400 0 0 {name=RD6 W=0.69 L=107.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 430 0 1 {name=l16 sig_type=std_logic lab=D5}
C {lab_pin.sym} 600 370 0 1 {name=l17 sig_type=std_logic lab=D6}
C {lab_pin.sym} 580 400 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 400 0 0 {name=RD7 W=0.69 L=107.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 430 0 1 {name=l19 sig_type=std_logic lab=D6}
C {lab_pin.sym} 720 370 0 1 {name=l20 sig_type=std_logic lab=D7}
C {lab_pin.sym} 700 400 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 840 400 0 0 {name=RD8 W=0.69 L=107.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 430 0 1 {name=l22 sig_type=std_logic lab=D7}
C {lab_pin.sym} 840 370 0 1 {name=l23 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 820 400 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {about 50 kOhm each, two to a unit, so the divider draws about 2 uA at tt and its tap sees 77 kOhm} 0 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 700 0 0 {name=RS1 W=0.69 L=107.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 670 0 1 {name=l25 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 0 730 0 1 {name=l26 sig_type=std_logic lab=S1}
C {lab_pin.sym} -20 700 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 120 700 0 0 {name=RS2 W=0.69 L=107.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 120 670 0 1 {name=l28 sig_type=std_logic lab=S1}
C {lab_pin.sym} 120 730 0 1 {name=l29 sig_type=std_logic lab=S2}
C {lab_pin.sym} 100 700 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 700 0 0 {name=RS3 W=0.69 L=107.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 670 0 1 {name=l31 sig_type=std_logic lab=S2}
C {lab_pin.sym} 240 730 0 1 {name=l32 sig_type=std_logic lab=S3}
C {lab_pin.sym} 220 700 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 360 700 0 0 {name=RS4 W=0.69 L=107.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 670 0 1 {name=l34 sig_type=std_logic lab=S3}
C {lab_pin.sym} 360 730 0 1 {name=l35 sig_type=std_logic lab=S4}
C {lab_pin.sym} 340 700 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 480 700 0 0 {name=RS5 W=0.69 L=107.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 670 0 1 {name=l37 sig_type=std_logic lab=S4}
C {lab_pin.sym} 480 730 0 1 {name=l38 sig_type=std_logic lab=S5}
C {lab_pin.sym} 460 700 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 700 0 0 {name=RS6 W=0.69 L=107.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 670 0 1 {name=l40 sig_type=std_logic lab=S5}
C {lab_pin.sym} 600 730 0 1 {name=l41 sig_type=std_logic lab=S6}
C {lab_pin.sym} 580 700 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 700 0 0 {name=RS7 W=0.69 L=107.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 670 0 1 {name=l43 sig_type=std_logic lab=S6}
C {lab_pin.sym} 720 730 0 1 {name=l44 sig_type=std_logic lab=S7}
C {lab_pin.sym} 700 700 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 840 700 0 0 {name=RS8 W=0.69 L=107.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 670 0 1 {name=l46 sig_type=std_logic lab=S7}
C {lab_pin.sym} 840 730 0 1 {name=l47 sig_type=std_logic lab=S8}
C {lab_pin.sym} 820 700 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 960 700 0 0 {name=RS9 W=0.69 L=107.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 670 0 1 {name=l49 sig_type=std_logic lab=S8}
C {lab_pin.sym} 960 730 0 1 {name=l50 sig_type=std_logic lab=S9}
C {lab_pin.sym} 940 700 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1080 700 0 0 {name=RS10 W=0.69 L=107.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 670 0 1 {name=l52 sig_type=std_logic lab=S9}
C {lab_pin.sym} 1080 730 0 1 {name=l53 sig_type=std_logic lab=S10}
C {lab_pin.sym} 1060 700 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 700 0 0 {name=RS11 W=0.69 L=107.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 670 0 1 {name=l55 sig_type=std_logic lab=S10}
C {lab_pin.sym} 1200 730 0 1 {name=l56 sig_type=std_logic lab=S11}
C {lab_pin.sym} 1180 700 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1320 700 0 0 {name=RS12 W=0.69 L=107.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1320 670 0 1 {name=l58 sig_type=std_logic lab=S11}
C {lab_pin.sym} 1320 730 0 1 {name=l59 sig_type=std_logic lab=S12}
C {lab_pin.sym} 1300 700 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1440 700 0 0 {name=RS13 W=0.69 L=107.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1440 670 0 1 {name=l61 sig_type=std_logic lab=S12}
C {lab_pin.sym} 1440 730 0 1 {name=l62 sig_type=std_logic lab=S13}
C {lab_pin.sym} 1420 700 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1560 700 0 0 {name=RS14 W=0.69 L=107.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1560 670 0 1 {name=l64 sig_type=std_logic lab=S13}
C {lab_pin.sym} 1560 730 0 1 {name=l65 sig_type=std_logic lab=S14}
C {lab_pin.sym} 1540 700 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 700 0 0 {name=RS15 W=0.69 L=107.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 670 0 1 {name=l67 sig_type=std_logic lab=S14}
C {lab_pin.sym} 1680 730 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 700 0 0 {name=l69 sig_type=std_logic lab=VSS}
T {The return string takes from VCM the current that the divider puts into it. Fifteen units of the same
instance at 1.5 V draw what eight draw at 0.8 V, so the VCM pin carries no net current and the divider
moves VOUT only through the drop at VREFIN, a quarter of it.} 0 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -100 0 0 {name=MS1 L=0.5 W=100 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l70 sig_type=std_logic lab=VREFIN}
C {lab_pin.sym} 20 -70 0 1 {name=l71 sig_type=std_logic lab=MID}
C {lab_pin.sym} -20 -100 0 0 {name=l72 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 20 -100 0 1 {name=l73 sig_type=std_logic lab=VREFIN}
T {enable, wide so its drop moves the tap by less than 0.1 mV} 60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 50 0 0 {name=MS2 L=0.5 W=100 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 20 0 1 {name=l74 sig_type=std_logic lab=MID}
C {lab_pin.sym} 20 80 0 1 {name=l75 sig_type=std_logic lab=TOP}
C {lab_pin.sym} -20 50 0 0 {name=l76 sig_type=std_logic lab=RANGE_B}
C {lab_pin.sym} 20 50 0 1 {name=l77 sig_type=std_logic lab=VREFIN}
T {range select, same size as MS1} 60 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -100 0 0 {name=MK1 L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l78 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 320 -70 0 1 {name=l79 sig_type=std_logic lab=KMID}
C {lab_pin.sym} 280 -100 0 0 {name=l80 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 320 -100 0 1 {name=l81 sig_type=std_logic lab=VREFIN}
T {return string enable, small against 750 kOhm} 360 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 50 0 0 {name=MK2 L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 20 0 1 {name=l82 sig_type=std_logic lab=KMID}
C {lab_pin.sym} 320 80 0 1 {name=l83 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 280 50 0 0 {name=l84 sig_type=std_logic lab=RANGE_B}
C {lab_pin.sym} 320 50 0 1 {name=l85 sig_type=std_logic lab=VREFIN}
T {return string range select} 360 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -100 0 0 {name=MV L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l86 sig_type=std_logic lab=VREFIN}
C {lab_pin.sym} 620 -70 0 1 {name=l87 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 580 -100 0 0 {name=l88 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 620 -100 0 1 {name=l89 sig_type=std_logic lab=VREFIN}
T {passes VREFIN in range 0, every bulk on VREFIN so no junction conducts while AVDD ramps} 660 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 50 0 0 {name=MT L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 20 0 1 {name=l90 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 620 80 0 1 {name=l91 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 580 50 0 0 {name=l92 sig_type=std_logic lab=RANGE_B}
C {lab_pin.sym} 620 50 0 1 {name=l93 sig_type=std_logic lab=VREFIN}
T {passes the tap in range 1} 660 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 50 0 0 {name=CL model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 20 0 1 {name=l94 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 1200 80 0 1 {name=l95 sig_type=std_logic lab=VCM}
T {tap filter, about 0.4 pF, sets the noise at VREFP against the settling} 1240 40 0 0 0.2 0.2 {}
