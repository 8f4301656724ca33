v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {feed: one cascoded source from vdd into vring, mirrored from ictl, with the proportional slices steered at its drain} 0 -1000 0 0 0.2 0.2 {}
C {ring_feed.sym} 300 -1000 0 0 {name=xfeed}
C {devices/lab_pin.sym} 260 -1000 0 0 {name=lf0 lab=ictl}
C {devices/lab_pin.sym} 260 -990 0 0 {name=lf1 lab=early}
C {devices/lab_pin.sym} 260 -980 0 0 {name=lf2 lab=late}
C {devices/lab_pin.sym} 260 -970 0 0 {name=lf3 lab=early2}
C {devices/lab_pin.sym} 260 -960 0 0 {name=lf4 lab=late2}
C {devices/lab_pin.sym} 260 -950 0 0 {name=lf5 lab=prop_gear}
C {devices/lab_pin.sym} 260 -940 0 0 {name=lf6 lab=vring}
C {devices/lab_pin.sym} 260 -930 0 0 {name=lf7 lab=vdd}
C {devices/lab_pin.sym} 260 -920 0 0 {name=lf8 lab=vss}
T {rst inverter} -260 -520 0 0 0.2 0.2 {}
T {run: rebuffered rst_n, so footers and headers switch together} -260 -120 0 0 0.2 0.2 {}
T {crossover: stage 0 takes nb3 on its A input and na3 on its B input} 0 -700 0 0 0.2 0.2 {}
T {reset: stages 0 and 3 gated, ck0 and nb3 preset high, ck180 and na3 low} 0 -740 0 0 0.2 0.2 {}
T {band bit 0: one MIM unit of 2.5 x 2.5 um, about 13 fF: puts the typical corner in band 5 or 6 at 2.2 mA} -570 480 0 0 0.2 0.2 {}
T {switch: W = 0.9 um a unit, so R.C stays under 15 ps} -410 510 0 0 0.2 0.2 {}
T {band bit 1: 2 units} -570 680 0 0 0.2 0.2 {}
T {band bit 2: 4 units} -570 880 0 0 0.2 0.2 {}
T {band bit 3: 8 units} -570 1080 0 0 0.2 0.2 {}
C {devices/opin.sym} -900 -1100 0 0 {name=p1 lab=ck0}
C {devices/opin.sym} -900 -1060 0 0 {name=p2 lab=ck90}
C {devices/opin.sym} -900 -1020 0 0 {name=p3 lab=ck180}
C {devices/opin.sym} -900 -980 0 0 {name=p4 lab=ck270}
C {devices/iopin.sym} -900 -940 0 0 {name=p5 lab=ictl}
C {devices/ipin.sym} -900 -900 0 0 {name=p6 lab=early}
C {devices/ipin.sym} -900 -860 0 0 {name=p7 lab=late}
C {devices/ipin.sym} -900 -820 0 0 {name=p8 lab=early2}
C {devices/ipin.sym} -900 -780 0 0 {name=p9 lab=late2}
C {devices/ipin.sym} -900 -740 0 0 {name=p10 lab=prop_gear}
C {devices/ipin.sym} -900 -700 0 0 {name=p11 lab=band3}
C {devices/ipin.sym} -900 -660 0 0 {name=p12 lab=band2}
C {devices/ipin.sym} -900 -620 0 0 {name=p13 lab=band1}
C {devices/ipin.sym} -900 -580 0 0 {name=p14 lab=band0}
C {devices/ipin.sym} -900 -540 0 0 {name=p15 lab=rst_n}
C {devices/iopin.sym} -900 -500 0 0 {name=p16 lab=vdd}
C {devices/iopin.sym} -900 -460 0 0 {name=p17 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -300 -500 0 0 {name=M4 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -530 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -280 -470 0 0 {name=l14 lab=rst}
C {devices/lab_pin.sym} -320 -500 0 0 {name=l15 lab=rst_n}
C {devices/lab_pin.sym} -280 -500 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 -300 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -330 0 0 {name=l17 lab=rst}
C {devices/lab_pin.sym} -280 -270 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} -320 -300 0 0 {name=l19 lab=rst_n}
C {devices/lab_pin.sym} -280 -300 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -300 -100 0 0 {name=M6 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -130 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} -280 -70 0 0 {name=l22 lab=run}
C {devices/lab_pin.sym} -320 -100 0 0 {name=l23 lab=rst}
C {devices/lab_pin.sym} -280 -100 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 100 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 70 0 0 {name=l25 lab=run}
C {devices/lab_pin.sym} -280 130 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} -320 100 0 0 {name=l27 lab=rst}
C {devices/lab_pin.sym} -280 100 0 0 {name=l28 lab=vss}
C {ring_stage.sym} 0 -600 0 0 {name=x0}
C {devices/lab_pin.sym} -40 -600 0 0 {name=l29 lab=nb3}
C {devices/lab_pin.sym} -40 -590 0 0 {name=l30 lab=na3}
C {devices/lab_pin.sym} -40 -580 0 0 {name=l31 lab=ck0}
C {devices/lab_pin.sym} -40 -570 0 0 {name=l32 lab=ck180}
C {devices/lab_pin.sym} -40 -560 0 0 {name=l35 lab=run}
C {devices/lab_pin.sym} -40 -550 0 0 {name=l36 lab=rst}
C {devices/lab_pin.sym} -40 -540 0 0 {name=l37 lab=rst_n}
C {devices/lab_pin.sym} -40 -530 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} -40 -520 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} -40 -510 0 0 {name=l40 lab=rst}
C {devices/lab_pin.sym} -40 -500 0 0 {name=l41 lab=vring}
C {devices/lab_pin.sym} -40 -490 0 0 {name=l42 lab=vss}
C {ring_stage.sym} 300 -600 0 0 {name=x1}
C {devices/lab_pin.sym} 260 -600 0 0 {name=l43 lab=ck0}
C {devices/lab_pin.sym} 260 -590 0 0 {name=l44 lab=ck180}
C {devices/lab_pin.sym} 260 -580 0 0 {name=l45 lab=na1}
C {devices/lab_pin.sym} 260 -570 0 0 {name=l46 lab=nb1}
C {devices/lab_pin.sym} 260 -560 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 260 -550 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 260 -540 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 260 -530 0 0 {name=l52 lab=vss}
C {devices/lab_pin.sym} 260 -520 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 260 -510 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 260 -500 0 0 {name=l55 lab=vring}
C {devices/lab_pin.sym} 260 -490 0 0 {name=l56 lab=vss}
C {ring_stage.sym} 600 -600 0 0 {name=x2}
C {devices/lab_pin.sym} 560 -600 0 0 {name=l57 lab=na1}
C {devices/lab_pin.sym} 560 -590 0 0 {name=l58 lab=nb1}
C {devices/lab_pin.sym} 560 -580 0 0 {name=l59 lab=ck90}
C {devices/lab_pin.sym} 560 -570 0 0 {name=l60 lab=ck270}
C {devices/lab_pin.sym} 560 -560 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 560 -550 0 0 {name=l64 lab=vss}
C {devices/lab_pin.sym} 560 -540 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 560 -530 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 560 -520 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 560 -510 0 0 {name=l68 lab=vss}
C {devices/lab_pin.sym} 560 -500 0 0 {name=l69 lab=vring}
C {devices/lab_pin.sym} 560 -490 0 0 {name=l70 lab=vss}
C {ring_stage.sym} 900 -600 0 0 {name=x3}
C {devices/lab_pin.sym} 860 -600 0 0 {name=l71 lab=ck90}
C {devices/lab_pin.sym} 860 -590 0 0 {name=l72 lab=ck270}
C {devices/lab_pin.sym} 860 -580 0 0 {name=l73 lab=na3}
C {devices/lab_pin.sym} 860 -570 0 0 {name=l74 lab=nb3}
C {devices/lab_pin.sym} 860 -560 0 0 {name=l77 lab=run}
C {devices/lab_pin.sym} 860 -550 0 0 {name=l78 lab=rst}
C {devices/lab_pin.sym} 860 -540 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 860 -530 0 0 {name=l80 lab=rst}
C {devices/lab_pin.sym} 860 -520 0 0 {name=l81 lab=rst_n}
C {devices/lab_pin.sym} 860 -510 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 860 -500 0 0 {name=l83 lab=vring}
C {devices/lab_pin.sym} 860 -490 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 500 0 0 {name=C2 model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -600 470 0 0 {name=l87 lab=ck0}
C {devices/lab_pin.sym} -600 530 0 0 {name=l88 lab=m00}
C {sky130_fd_pr/nfet_01v8.sym} -450 530 0 0 {name=M20 L=0.15 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -430 500 0 0 {name=l89 lab=m00}
C {devices/lab_pin.sym} -430 560 0 0 {name=l90 lab=vss}
C {devices/lab_pin.sym} -470 530 0 0 {name=l91 lab=band0}
C {devices/lab_pin.sym} -430 530 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 700 0 0 {name=C3 model=cap_mim_m3_1 W=2.5 L=2.5 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} -600 670 0 0 {name=l93 lab=ck0}
C {devices/lab_pin.sym} -600 730 0 0 {name=l94 lab=m01}
C {sky130_fd_pr/nfet_01v8.sym} -450 730 0 0 {name=M21 L=0.15 W=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -430 700 0 0 {name=l95 lab=m01}
C {devices/lab_pin.sym} -430 760 0 0 {name=l96 lab=vss}
C {devices/lab_pin.sym} -470 730 0 0 {name=l97 lab=band1}
C {devices/lab_pin.sym} -430 730 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 900 0 0 {name=C4 model=cap_mim_m3_1 W=2.5 L=2.5 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} -600 870 0 0 {name=l99 lab=ck0}
C {devices/lab_pin.sym} -600 930 0 0 {name=l100 lab=m02}
C {sky130_fd_pr/nfet_01v8.sym} -450 930 0 0 {name=M22 L=0.15 W=3.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -430 900 0 0 {name=l101 lab=m02}
C {devices/lab_pin.sym} -430 960 0 0 {name=l102 lab=vss}
C {devices/lab_pin.sym} -470 930 0 0 {name=l103 lab=band2}
C {devices/lab_pin.sym} -430 930 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 1100 0 0 {name=C5 model=cap_mim_m3_1 W=2.5 L=2.5 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} -600 1070 0 0 {name=l105 lab=ck0}
C {devices/lab_pin.sym} -600 1130 0 0 {name=l106 lab=m03}
C {sky130_fd_pr/nfet_01v8.sym} -450 1130 0 0 {name=M23 L=0.15 W=7.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -430 1100 0 0 {name=l107 lab=m03}
C {devices/lab_pin.sym} -430 1160 0 0 {name=l108 lab=vss}
C {devices/lab_pin.sym} -470 1130 0 0 {name=l109 lab=band3}
C {devices/lab_pin.sym} -430 1130 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 500 0 0 {name=C12 model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -100 470 0 0 {name=l113 lab=ck90}
C {devices/lab_pin.sym} -100 530 0 0 {name=l114 lab=m10}
C {sky130_fd_pr/nfet_01v8.sym} 50 530 0 0 {name=M24 L=0.15 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 70 500 0 0 {name=l115 lab=m10}
C {devices/lab_pin.sym} 70 560 0 0 {name=l116 lab=vss}
C {devices/lab_pin.sym} 30 530 0 0 {name=l117 lab=band0}
C {devices/lab_pin.sym} 70 530 0 0 {name=l118 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 700 0 0 {name=C13 model=cap_mim_m3_1 W=2.5 L=2.5 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} -100 670 0 0 {name=l119 lab=ck90}
C {devices/lab_pin.sym} -100 730 0 0 {name=l120 lab=m11}
C {sky130_fd_pr/nfet_01v8.sym} 50 730 0 0 {name=M25 L=0.15 W=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 70 700 0 0 {name=l121 lab=m11}
C {devices/lab_pin.sym} 70 760 0 0 {name=l122 lab=vss}
C {devices/lab_pin.sym} 30 730 0 0 {name=l123 lab=band1}
C {devices/lab_pin.sym} 70 730 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 900 0 0 {name=C14 model=cap_mim_m3_1 W=2.5 L=2.5 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} -100 870 0 0 {name=l125 lab=ck90}
C {devices/lab_pin.sym} -100 930 0 0 {name=l126 lab=m12}
C {sky130_fd_pr/nfet_01v8.sym} 50 930 0 0 {name=M26 L=0.15 W=3.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 70 900 0 0 {name=l127 lab=m12}
C {devices/lab_pin.sym} 70 960 0 0 {name=l128 lab=vss}
C {devices/lab_pin.sym} 30 930 0 0 {name=l129 lab=band2}
C {devices/lab_pin.sym} 70 930 0 0 {name=l130 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 1100 0 0 {name=C15 model=cap_mim_m3_1 W=2.5 L=2.5 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} -100 1070 0 0 {name=l131 lab=ck90}
C {devices/lab_pin.sym} -100 1130 0 0 {name=l132 lab=m13}
C {sky130_fd_pr/nfet_01v8.sym} 50 1130 0 0 {name=M27 L=0.15 W=7.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 70 1100 0 0 {name=l133 lab=m13}
C {devices/lab_pin.sym} 70 1160 0 0 {name=l134 lab=vss}
C {devices/lab_pin.sym} 30 1130 0 0 {name=l135 lab=band3}
C {devices/lab_pin.sym} 70 1130 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 500 0 0 {name=C22 model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 470 0 0 {name=l139 lab=ck180}
C {devices/lab_pin.sym} 400 530 0 0 {name=l140 lab=m20}
C {sky130_fd_pr/nfet_01v8.sym} 550 530 0 0 {name=M28 L=0.15 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 500 0 0 {name=l141 lab=m20}
C {devices/lab_pin.sym} 570 560 0 0 {name=l142 lab=vss}
C {devices/lab_pin.sym} 530 530 0 0 {name=l143 lab=band0}
C {devices/lab_pin.sym} 570 530 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 700 0 0 {name=C23 model=cap_mim_m3_1 W=2.5 L=2.5 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 400 670 0 0 {name=l145 lab=ck180}
C {devices/lab_pin.sym} 400 730 0 0 {name=l146 lab=m21}
C {sky130_fd_pr/nfet_01v8.sym} 550 730 0 0 {name=M29 L=0.15 W=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 700 0 0 {name=l147 lab=m21}
C {devices/lab_pin.sym} 570 760 0 0 {name=l148 lab=vss}
C {devices/lab_pin.sym} 530 730 0 0 {name=l149 lab=band1}
C {devices/lab_pin.sym} 570 730 0 0 {name=l150 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 900 0 0 {name=C24 model=cap_mim_m3_1 W=2.5 L=2.5 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 400 870 0 0 {name=l151 lab=ck180}
C {devices/lab_pin.sym} 400 930 0 0 {name=l152 lab=m22}
C {sky130_fd_pr/nfet_01v8.sym} 550 930 0 0 {name=M30 L=0.15 W=3.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 900 0 0 {name=l153 lab=m22}
C {devices/lab_pin.sym} 570 960 0 0 {name=l154 lab=vss}
C {devices/lab_pin.sym} 530 930 0 0 {name=l155 lab=band2}
C {devices/lab_pin.sym} 570 930 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1100 0 0 {name=C25 model=cap_mim_m3_1 W=2.5 L=2.5 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 400 1070 0 0 {name=l157 lab=ck180}
C {devices/lab_pin.sym} 400 1130 0 0 {name=l158 lab=m23}
C {sky130_fd_pr/nfet_01v8.sym} 550 1130 0 0 {name=M31 L=0.15 W=7.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 1100 0 0 {name=l159 lab=m23}
C {devices/lab_pin.sym} 570 1160 0 0 {name=l160 lab=vss}
C {devices/lab_pin.sym} 530 1130 0 0 {name=l161 lab=band3}
C {devices/lab_pin.sym} 570 1130 0 0 {name=l162 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 500 0 0 {name=C32 model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 470 0 0 {name=l165 lab=ck270}
C {devices/lab_pin.sym} 900 530 0 0 {name=l166 lab=m30}
C {sky130_fd_pr/nfet_01v8.sym} 1050 530 0 0 {name=M32 L=0.15 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 500 0 0 {name=l167 lab=m30}
C {devices/lab_pin.sym} 1070 560 0 0 {name=l168 lab=vss}
C {devices/lab_pin.sym} 1030 530 0 0 {name=l169 lab=band0}
C {devices/lab_pin.sym} 1070 530 0 0 {name=l170 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 700 0 0 {name=C33 model=cap_mim_m3_1 W=2.5 L=2.5 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 900 670 0 0 {name=l171 lab=ck270}
C {devices/lab_pin.sym} 900 730 0 0 {name=l172 lab=m31}
C {sky130_fd_pr/nfet_01v8.sym} 1050 730 0 0 {name=M33 L=0.15 W=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 700 0 0 {name=l173 lab=m31}
C {devices/lab_pin.sym} 1070 760 0 0 {name=l174 lab=vss}
C {devices/lab_pin.sym} 1030 730 0 0 {name=l175 lab=band1}
C {devices/lab_pin.sym} 1070 730 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 900 0 0 {name=C34 model=cap_mim_m3_1 W=2.5 L=2.5 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 900 870 0 0 {name=l177 lab=ck270}
C {devices/lab_pin.sym} 900 930 0 0 {name=l178 lab=m32}
C {sky130_fd_pr/nfet_01v8.sym} 1050 930 0 0 {name=M34 L=0.15 W=3.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 900 0 0 {name=l179 lab=m32}
C {devices/lab_pin.sym} 1070 960 0 0 {name=l180 lab=vss}
C {devices/lab_pin.sym} 1030 930 0 0 {name=l181 lab=band2}
C {devices/lab_pin.sym} 1070 930 0 0 {name=l182 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1100 0 0 {name=C35 model=cap_mim_m3_1 W=2.5 L=2.5 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 900 1070 0 0 {name=l183 lab=ck270}
C {devices/lab_pin.sym} 900 1130 0 0 {name=l184 lab=m33}
C {sky130_fd_pr/nfet_01v8.sym} 1050 1130 0 0 {name=M35 L=0.15 W=7.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 1100 0 0 {name=l185 lab=m33}
C {devices/lab_pin.sym} 1070 1160 0 0 {name=l186 lab=vss}
C {devices/lab_pin.sym} 1030 1130 0 0 {name=l187 lab=band3}
C {devices/lab_pin.sym} 1070 1130 0 0 {name=l188 lab=vss}
T {reset load: while the ring is stopped it draws the feed current at about the running vring, so the feed stays saturated, its bias lines hold and the ring starts at its own frequency; W = 4 x 6 um low threshold at 0.5 um, about 1.2 V at 2.1 mA} -260 300 0 0 0.2 0.2 {}
T {reset load switch: W = 4 x 4 um, about 50 mV at 2.1 mA; off while the ring runs} -260 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 400 0 0 {name=M40 L=0.5 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 370 0 0 {name=lr1 lab=reset_load}
C {devices/lab_pin.sym} -280 430 0 0 {name=lr2 lab=vss}
C {devices/lab_pin.sym} -320 400 0 0 {name=lr3 lab=vring}
C {devices/lab_pin.sym} -280 400 0 0 {name=lr4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 600 0 0 {name=M41 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 570 0 0 {name=lr5 lab=vring}
C {devices/lab_pin.sym} -280 630 0 0 {name=lr6 lab=reset_load}
C {devices/lab_pin.sym} -320 600 0 0 {name=lr7 lab=rst}
C {devices/lab_pin.sym} -280 600 0 0 {name=lr8 lab=vss}
