v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {header: W = 80 um of low threshold at 0.35 um, about 25 mV at the 1 mA core peak; off in reset} -460 -620 0 0 0.2 0.2 {}
T {footer: W = 30 um, about 15 mV at the core peak; off in reset} -460 480 0 0 0.2 0.2 {}
T {core p: low threshold at its shortest, W = 8 x 4.25 um = 34 um: wider lowers vring at a given current but adds as much gate as it saves, and 34 um runs 625 MHz on about 2 mA with vring under 1.2 V at ss, -40 C} -160 -220 0 0 0.2 0.2 {}
T {core n: low threshold, W = 8 x 2.75 um = 22 um, the p to n ratio that crosses near half of vring} -160 80 0 0 0.2 0.2 {}
T {core p, B half} 140 -220 0 0 0.2 0.2 {}
T {core n, B half} 140 80 0 0 0.2 0.2 {}
T {latch p: W = 14 um, 0.41 of the core p: from the state with both halves equal a 4 mV difference grows at every corner, where 10 um stays put at ss, 110 C} 740 -220 0 0 0.2 0.2 {}
T {latch n: W = 7 um, 0.32 of the core n, for the same reason} 740 80 0 0 0.2 0.2 {}
T {latch p, B side} 1040 -220 0 0 0.2 0.2 {}
T {latch n, B side} 1040 80 0 0 0.2 0.2 {}
T {reset pull-up to vring: W = 6 um flips a latch held in the wrong state with vring up at 1.65 V in reset, where 4 um loses at ss, 110 C} 1340 -420 0 0 0.2 0.2 {}
T {reset pull-down: W = 3 um, half the pull-up, for the same reason} 1340 -120 0 0 0.2 0.2 {}
T {reset pull-up, B side} 1340 180 0 0 0.2 0.2 {}
T {reset pull-down, B side} 1340 480 0 0 0.2 0.2 {}
T {wells of the stage p devices on vring, so vring alone sets their threshold} -460 -720 0 0 0.2 0.2 {}
C {devices/ipin.sym} -900 -900 0 0 {name=p1 lab=in_a}
C {devices/ipin.sym} -900 -860 0 0 {name=p2 lab=in_b}
C {devices/opin.sym} -900 -820 0 0 {name=p3 lab=out_a}
C {devices/opin.sym} -900 -780 0 0 {name=p4 lab=out_b}
C {devices/ipin.sym} -900 -740 0 0 {name=p5 lab=en}
C {devices/ipin.sym} -900 -700 0 0 {name=p6 lab=en_n}
C {devices/ipin.sym} -900 -660 0 0 {name=p7 lab=set_a}
C {devices/ipin.sym} -900 -620 0 0 {name=p8 lab=clr_a}
C {devices/ipin.sym} -900 -580 0 0 {name=p9 lab=set_b}
C {devices/ipin.sym} -900 -540 0 0 {name=p10 lab=clr_b}
C {devices/iopin.sym} -900 -500 0 0 {name=p11 lab=vring}
C {devices/iopin.sym} -900 -460 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -600 0 0 {name=M1 L=0.35 W=80 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -480 -630 0 0 {name=l1 lab=sp}
C {devices/lab_pin.sym} -480 -570 0 0 {name=l2 lab=vring}
C {devices/lab_pin.sym} -520 -600 0 0 {name=l3 lab=en_n}
C {devices/lab_pin.sym} -480 -600 0 0 {name=l4 lab=vring}
C {sky130_fd_pr/nfet_01v8.sym} -500 500 0 0 {name=M2 L=0.15 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 470 0 0 {name=l5 lab=sn}
C {devices/lab_pin.sym} -480 530 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -520 500 0 0 {name=l7 lab=en}
C {devices/lab_pin.sym} -480 500 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -200 0 0 {name=M5 L=0.35 W=34 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -180 -230 0 0 {name=l9 lab=out_a}
C {devices/lab_pin.sym} -180 -170 0 0 {name=l10 lab=sp}
C {devices/lab_pin.sym} -220 -200 0 0 {name=l11 lab=in_a}
C {devices/lab_pin.sym} -180 -200 0 0 {name=l12 lab=vring}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 100 0 0 {name=M6 L=0.15 W=22 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -180 70 0 0 {name=l13 lab=out_a}
C {devices/lab_pin.sym} -180 130 0 0 {name=l14 lab=sn}
C {devices/lab_pin.sym} -220 100 0 0 {name=l15 lab=in_a}
C {devices/lab_pin.sym} -180 100 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -200 0 0 {name=M7 L=0.35 W=34 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -230 0 0 {name=l17 lab=out_b}
C {devices/lab_pin.sym} 120 -170 0 0 {name=l18 lab=sp}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l19 lab=in_b}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l20 lab=vring}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 100 0 0 {name=M8 L=0.15 W=22 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 0 {name=l21 lab=out_b}
C {devices/lab_pin.sym} 120 130 0 0 {name=l22 lab=sn}
C {devices/lab_pin.sym} 80 100 0 0 {name=l23 lab=in_b}
C {devices/lab_pin.sym} 120 100 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -200 0 0 {name=M11 L=0.35 W=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -230 0 0 {name=l25 lab=out_a}
C {devices/lab_pin.sym} 720 -170 0 0 {name=l26 lab=vring}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l27 lab=out_b}
C {devices/lab_pin.sym} 720 -200 0 0 {name=l28 lab=vring}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 100 0 0 {name=M12 L=0.15 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 0 {name=l29 lab=out_a}
C {devices/lab_pin.sym} 720 130 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 680 100 0 0 {name=l31 lab=out_b}
C {devices/lab_pin.sym} 720 100 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -200 0 0 {name=M13 L=0.35 W=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l33 lab=out_b}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l34 lab=vring}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l35 lab=out_a}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l36 lab=vring}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 100 0 0 {name=M14 L=0.15 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l37 lab=out_b}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 980 100 0 0 {name=l39 lab=out_a}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -400 0 0 {name=M15 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -430 0 0 {name=l41 lab=out_a}
C {devices/lab_pin.sym} 1320 -370 0 0 {name=l42 lab=vring}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l43 lab=set_a}
C {devices/lab_pin.sym} 1320 -400 0 0 {name=l44 lab=vring}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=M16 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -130 0 0 {name=l45 lab=out_a}
C {devices/lab_pin.sym} 1320 -70 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l47 lab=clr_a}
C {devices/lab_pin.sym} 1320 -100 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=M17 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 170 0 0 {name=l49 lab=out_b}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l50 lab=vring}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l51 lab=set_b}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l52 lab=vring}
C {sky130_fd_pr/nfet_01v8.sym} 1300 500 0 0 {name=M18 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 470 0 0 {name=l53 lab=out_b}
C {devices/lab_pin.sym} 1320 530 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1280 500 0 0 {name=l55 lab=clr_b}
C {devices/lab_pin.sym} 1320 500 0 0 {name=l56 lab=vss}
