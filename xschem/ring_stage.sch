v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {header: about 70 mV at the 1.3 mA tail peak; off in reset} -460 -620 0 0 0.2 0.2 {}
T {footer: about 30 mV at the 1.3 mA tail peak; off in reset} -460 480 0 0 0.2 0.2 {}
T {p tail: low threshold at 0.35 um, 12.35x the pbias diode, 1.3 mA at 220 uA of ictl; 84 um keeps it saturated with the cores at ss 110 C} -460 -420 0 0 0.2 0.2 {}
T {n tail: 6.7x the ictl diode, 1.3 mA, saturated down to 0.4 V} -460 280 0 0 0.2 0.2 {}
T {core p: low threshold so the ss cold reach holds (a standard p threshold is about 1 V there); 0.35 um evens its drift with temperature} -160 -220 0 0 0.2 0.2 {}
T {core n: low threshold, 14 um, so the cores keep their current gain at ss 110 C} -160 80 0 0 0.2 0.2 {}
T {core p, B half} 140 -220 0 0 0.2 0.2 {}
T {core n, B half} 140 80 0 0 0.2 0.2 {}
T {latch p tail: low threshold, 3/8 of the main tail, so every band starts in antiphase from reset; from vdd, not the header, so a stage held in reset keeps its latch and its presets meet no DC path} 440 -420 0 0 0.2 0.2 {}
T {latch n tail: 3/8 of the main tail, to vss past the footer} 440 280 0 0 0.2 0.2 {}
T {latch: low threshold like the cores, a fifth to a quarter of their width, so it holds the halves in antiphase at every band and corner} 740 -220 0 0 0.2 0.2 {}
T {latch n, A side} 740 80 0 0 0.2 0.2 {}
T {latch p, B side} 1040 -220 0 0 0.2 0.2 {}
T {latch n, B side} 1040 80 0 0 0.2 0.2 {}
T {reset pull-up: 2 um, a third above the 1.5 um that flips a latch held in the wrong state at every point} 1340 -420 0 0 0.2 0.2 {}
T {reset pull-down: 1 um, half the pull-up, for the same reason} 1340 -120 0 0 0.2 0.2 {}
T {reset pull-up, B side} 1340 180 0 0 0.2 0.2 {}
T {reset pull-down, B side} 1340 480 0 0 0.2 0.2 {}
C {devices/ipin.sym} -900 -900 0 0 {name=p1 lab=in_a}
C {devices/ipin.sym} -900 -860 0 0 {name=p2 lab=in_b}
C {devices/opin.sym} -900 -820 0 0 {name=p3 lab=out_a}
C {devices/opin.sym} -900 -780 0 0 {name=p4 lab=out_b}
C {devices/ipin.sym} -900 -740 0 0 {name=p5 lab=nbias}
C {devices/ipin.sym} -900 -700 0 0 {name=p6 lab=pbias}
C {devices/ipin.sym} -900 -660 0 0 {name=p7 lab=en}
C {devices/ipin.sym} -900 -620 0 0 {name=p8 lab=en_n}
C {devices/ipin.sym} -900 -580 0 0 {name=p9 lab=set_a}
C {devices/ipin.sym} -900 -540 0 0 {name=p10 lab=clr_a}
C {devices/ipin.sym} -900 -500 0 0 {name=p11 lab=set_b}
C {devices/ipin.sym} -900 -460 0 0 {name=p12 lab=clr_b}
C {devices/iopin.sym} -900 -420 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -900 -380 0 0 {name=p14 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -500 -600 0 0 {name=M1 L=0.15 W=50 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -630 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -480 -570 0 0 {name=l2 lab=sp}
C {devices/lab_pin.sym} -520 -600 0 0 {name=l3 lab=en_n}
C {devices/lab_pin.sym} -480 -600 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -500 500 0 0 {name=M2 L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 470 0 0 {name=l5 lab=sn}
C {devices/lab_pin.sym} -480 530 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -520 500 0 0 {name=l7 lab=en}
C {devices/lab_pin.sym} -480 500 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -400 0 0 {name=M3 L=0.35 W=84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -480 -430 0 0 {name=l9 lab=sp}
C {devices/lab_pin.sym} -480 -370 0 0 {name=l10 lab=tp}
C {devices/lab_pin.sym} -520 -400 0 0 {name=l11 lab=pbias}
C {devices/lab_pin.sym} -480 -400 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -500 300 0 0 {name=M4 L=0.2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 270 0 0 {name=l13 lab=tn}
C {devices/lab_pin.sym} -480 330 0 0 {name=l14 lab=sn}
C {devices/lab_pin.sym} -520 300 0 0 {name=l15 lab=nbias}
C {devices/lab_pin.sym} -480 300 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -200 0 0 {name=M5 L=0.35 W=22 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -180 -230 0 0 {name=l17 lab=tp}
C {devices/lab_pin.sym} -180 -170 0 0 {name=l18 lab=out_a}
C {devices/lab_pin.sym} -220 -200 0 0 {name=l19 lab=in_a}
C {devices/lab_pin.sym} -180 -200 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 100 0 0 {name=M6 L=0.15 W=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -180 70 0 0 {name=l21 lab=out_a}
C {devices/lab_pin.sym} -180 130 0 0 {name=l22 lab=tn}
C {devices/lab_pin.sym} -220 100 0 0 {name=l23 lab=in_a}
C {devices/lab_pin.sym} -180 100 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -200 0 0 {name=M7 L=0.35 W=22 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -230 0 0 {name=l25 lab=tp}
C {devices/lab_pin.sym} 120 -170 0 0 {name=l26 lab=out_b}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l27 lab=in_b}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 100 0 0 {name=M8 L=0.15 W=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 0 {name=l29 lab=out_b}
C {devices/lab_pin.sym} 120 130 0 0 {name=l30 lab=tn}
C {devices/lab_pin.sym} 80 100 0 0 {name=l31 lab=in_b}
C {devices/lab_pin.sym} 120 100 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=M9 L=0.35 W=31.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l34 lab=lp}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l35 lab=pbias}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M10 L=0.2 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l37 lab=ln}
C {devices/lab_pin.sym} 420 330 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 380 300 0 0 {name=l39 lab=nbias}
C {devices/lab_pin.sym} 420 300 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -200 0 0 {name=M11 L=0.35 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -230 0 0 {name=l41 lab=lp}
C {devices/lab_pin.sym} 720 -170 0 0 {name=l42 lab=out_a}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l43 lab=out_b}
C {devices/lab_pin.sym} 720 -200 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 100 0 0 {name=M12 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 0 {name=l45 lab=out_a}
C {devices/lab_pin.sym} 720 130 0 0 {name=l46 lab=ln}
C {devices/lab_pin.sym} 680 100 0 0 {name=l47 lab=out_b}
C {devices/lab_pin.sym} 720 100 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -200 0 0 {name=M13 L=0.35 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l49 lab=lp}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l50 lab=out_b}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l51 lab=out_a}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 100 0 0 {name=M14 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l53 lab=out_b}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l54 lab=ln}
C {devices/lab_pin.sym} 980 100 0 0 {name=l55 lab=out_a}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -400 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -430 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1320 -370 0 0 {name=l58 lab=out_a}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l59 lab=set_a}
C {devices/lab_pin.sym} 1320 -400 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -130 0 0 {name=l61 lab=out_a}
C {devices/lab_pin.sym} 1320 -70 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l63 lab=clr_a}
C {devices/lab_pin.sym} 1320 -100 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=M17 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 170 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l66 lab=out_b}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l67 lab=set_b}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 500 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 470 0 0 {name=l69 lab=out_b}
C {devices/lab_pin.sym} 1320 530 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 1280 500 0 0 {name=l71 lab=clr_b}
C {devices/lab_pin.sym} 1320 500 0 0 {name=l72 lab=vss}
