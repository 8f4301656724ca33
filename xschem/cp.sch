v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {integral path only: early, late, early2 and late2 also go to the ring, which steers its own proportional slices} -60 -200 0 0 0.2 0.2 {}
T {bias: 10 uA from the lane bias cell, mirrored in units of 2.5 uA} -60 -120 0 0 0.2 0.2 {}
T {diode: 4 units of 2/2 um, Vov about 0.15 V} 40 -60 0 0 0.2 0.2 {}
T {10 uA into the PMOS reference} 380 -60 0 0 0.2 0.2 {}
T {PMOS reference: 4 units of 8/2 um} 720 -60 0 0 0.2 0.2 {}
T {20 uA: 4 x the 5 uA the integral pumps can leave on dump} 1060 -60 0 0 0.2 0.2 {}
T {dump diode: 1.35/0.5 um at 15-25 uA holds dump at 0.80-0.95 V, the middle of v_int's range} 1400 -60 0 0 0.2 0.2 {}
T {pair 1: late and early steer half of the up and down currents. Idle current flows into the dump node} -60 480 0 0 0.2 0.2 {}
T {0.84 um: one gate delay to the integral gates} 40 540 0 0 0.2 0.2 {}
T {0.84 um: one gate delay to the integral gates} 380 540 0 0 0.2 0.2 {}
T {minimum: int_hold parks the integral pump} 1400 540 0 0 0.2 0.2 {}
T {minimum: int_hold parks the integral pump} 1740 540 0 0 0.2 0.2 {}
T {minimum: int_hold parks the integral pump} 40 740 0 0 0.2 0.2 {}
T {minimum: int_hold parks the integral pump} 380 740 0 0 0.2 0.2 {}
T {minimum: integral switch gate} 40 940 0 0 0.2 0.2 {}
T {minimum: integral switch gate} 380 940 0 0 0.2 0.2 {}
T {0.84 um: one gate delay to the integral gates} 40 1140 0 0 0.2 0.2 {}
T {0.84 um: one gate delay to the integral gates} 380 1140 0 0 0.2 0.2 {}
T {minimum: int_hold parks the integral pump} 720 1140 0 0 0.2 0.2 {}
T {minimum: int_hold parks the integral pump} 1060 1140 0 0 0.2 0.2 {}
T {minimum: int_hold parks the integral pump} 1400 1140 0 0 0.2 0.2 {}
T {minimum: int_hold parks the integral pump} 1740 1140 0 0 0.2 0.2 {}
T {minimum: integral dump gate} 40 1340 0 0 0.2 0.2 {}
T {minimum: integral dump gate} 380 1340 0 0 0.2 0.2 {}
T {2.5 uA: one unit, saturated up to v_int 1.4 V at 1.71 V} 40 1540 0 0 0.2 0.2 {}
T {2.5 uA: one unit, saturated down to v_int 0.4 V} 720 1540 0 0 0.2 0.2 {}
T {minimum: least charge on v_int} 40 1740 0 0 0.2 0.2 {}
T {minimum: dump side} 380 1740 0 0 0.2 0.2 {}
T {minimum: least charge on v_int} 40 1940 0 0 0.2 0.2 {}
T {minimum: dump side} 380 1940 0 0 0.2 0.2 {}
T {pair 2: late2 and early2 steer half of the up and down currents. Idle current flows into the dump node} -60 2530 0 0 0.2 0.2 {}
T {0.84 um: one gate delay to the integral gates} 40 2590 0 0 0.2 0.2 {}
T {0.84 um: one gate delay to the integral gates} 380 2590 0 0 0.2 0.2 {}
T {minimum: int_hold parks the integral pump} 1400 2590 0 0 0.2 0.2 {}
T {minimum: int_hold parks the integral pump} 1740 2590 0 0 0.2 0.2 {}
T {minimum: int_hold parks the integral pump} 40 2790 0 0 0.2 0.2 {}
T {minimum: int_hold parks the integral pump} 380 2790 0 0 0.2 0.2 {}
T {minimum: integral switch gate} 40 2990 0 0 0.2 0.2 {}
T {minimum: integral switch gate} 380 2990 0 0 0.2 0.2 {}
T {0.84 um: one gate delay to the integral gates} 40 3190 0 0 0.2 0.2 {}
T {0.84 um: one gate delay to the integral gates} 380 3190 0 0 0.2 0.2 {}
T {minimum: int_hold parks the integral pump} 720 3190 0 0 0.2 0.2 {}
T {minimum: int_hold parks the integral pump} 1060 3190 0 0 0.2 0.2 {}
T {minimum: int_hold parks the integral pump} 1400 3190 0 0 0.2 0.2 {}
T {minimum: int_hold parks the integral pump} 1740 3190 0 0 0.2 0.2 {}
T {minimum: integral dump gate} 40 3390 0 0 0.2 0.2 {}
T {minimum: integral dump gate} 380 3390 0 0 0.2 0.2 {}
T {2.5 uA: one unit, saturated up to v_int 1.4 V at 1.71 V} 40 3590 0 0 0.2 0.2 {}
T {2.5 uA: one unit, saturated down to v_int 0.4 V} 720 3590 0 0 0.2 0.2 {}
T {minimum: least charge on v_int} 40 3790 0 0 0.2 0.2 {}
T {minimum: dump side} 380 3790 0 0 0.2 0.2 {}
T {minimum: least charge on v_int} 40 3990 0 0 0.2 0.2 {}
T {minimum: dump side} 380 3990 0 0 0.2 0.2 {}
T {wire estimates} -60 4580 0 0 0.2 0.2 {}
T {local pin} 40 4640 0 0 0.2 0.2 {}
T {local pin} 380 4640 0 0 0.2 0.2 {}
T {local pin} 720 4640 0 0 0.2 0.2 {}
T {local pin} 1060 4640 0 0 0.2 0.2 {}
T {from the logic, 50 um} 1400 4640 0 0 0.2 0.2 {}
T {to the integrator and V-to-I, 50 um} 1740 4640 0 0 0.2 0.2 {}
T {from the bias cell, 50 um} 2080 4640 0 0 0.2 0.2 {}
C {devices/ipin.sym} -700 -400 0 0 {name=p1 lab=early}
C {devices/ipin.sym} -700 -360 0 0 {name=p2 lab=late}
C {devices/ipin.sym} -700 -320 0 0 {name=p3 lab=early2}
C {devices/ipin.sym} -700 -280 0 0 {name=p4 lab=late2}
C {devices/ipin.sym} -700 -240 0 0 {name=p5 lab=int_hold}
C {devices/iopin.sym} -700 -160 0 0 {name=p6 lab=v_int}
C {devices/iopin.sym} -700 -120 0 0 {name=p7 lab=ib}
C {devices/iopin.sym} -700 -80 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -700 -40 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=2 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=ib}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 0 0 0 {name=M2 L=2 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -30 0 0 {name=l5 lab=pbias}
C {devices/lab_pin.sym} 360 30 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l7 lab=ib}
C {devices/lab_pin.sym} 360 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 680 0 0 0 {name=M3 L=2 W=8 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 700 30 0 0 {name=l10 lab=pbias}
C {devices/lab_pin.sym} 660 0 0 0 {name=l11 lab=pbias}
C {devices/lab_pin.sym} 700 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1020 0 0 0 {name=M4 L=2 W=8 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l14 lab=dump}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l15 lab=pbias}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1360 0 0 0 {name=M5 L=0.5 W=1.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -30 0 0 {name=l17 lab=dump}
C {devices/lab_pin.sym} 1380 30 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l19 lab=dump}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M6 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 20 630 0 0 {name=l22 lab=lb1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l23 lab=late}
C {devices/lab_pin.sym} 20 600 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 600 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 570 0 0 {name=l25 lab=lb1}
C {devices/lab_pin.sym} 360 630 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 320 600 0 0 {name=l27 lab=late}
C {devices/lab_pin.sym} 360 600 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1360 600 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 570 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1380 630 0 0 {name=l38 lab=lim1}
C {devices/lab_pin.sym} 1340 600 0 0 {name=l39 lab=lb1}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 600 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 570 0 0 {name=l41 lab=lim1}
C {devices/lab_pin.sym} 1720 630 0 0 {name=l42 lab=li1}
C {devices/lab_pin.sym} 1680 600 0 0 {name=l43 lab=int_hold}
C {devices/lab_pin.sym} 1720 600 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l45 lab=li1}
C {devices/lab_pin.sym} 20 830 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} -20 800 0 0 {name=l47 lab=lb1}
C {devices/lab_pin.sym} 20 800 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 800 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 770 0 0 {name=l49 lab=li1}
C {devices/lab_pin.sym} 360 830 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 320 800 0 0 {name=l51 lab=int_hold}
C {devices/lab_pin.sym} 360 800 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l54 lab=lib1}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l55 lab=li1}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 1000 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 970 0 0 {name=l57 lab=lib1}
C {devices/lab_pin.sym} 360 1030 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l59 lab=li1}
C {devices/lab_pin.sym} 360 1000 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M16 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l62 lab=eb1}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l63 lab=early}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 1200 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1170 0 0 {name=l65 lab=eb1}
C {devices/lab_pin.sym} 360 1230 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l67 lab=early}
C {devices/lab_pin.sym} 360 1200 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 680 1200 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1170 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 700 1230 0 0 {name=l70 lab=eim1}
C {devices/lab_pin.sym} 660 1200 0 0 {name=l71 lab=eb1}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1200 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1170 0 0 {name=l73 lab=eim1}
C {devices/lab_pin.sym} 1040 1230 0 0 {name=l74 lab=ei1}
C {devices/lab_pin.sym} 1000 1200 0 0 {name=l75 lab=int_hold}
C {devices/lab_pin.sym} 1040 1200 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1200 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1170 0 0 {name=l77 lab=ei1}
C {devices/lab_pin.sym} 1380 1230 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 1340 1200 0 0 {name=l79 lab=eb1}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1200 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1170 0 0 {name=l81 lab=ei1}
C {devices/lab_pin.sym} 1720 1230 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 1680 1200 0 0 {name=l83 lab=int_hold}
C {devices/lab_pin.sym} 1720 1200 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l86 lab=eib1}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l87 lab=ei1}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 1400 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1370 0 0 {name=l89 lab=eib1}
C {devices/lab_pin.sym} 360 1430 0 0 {name=l90 lab=vss}
C {devices/lab_pin.sym} 320 1400 0 0 {name=l91 lab=ei1}
C {devices/lab_pin.sym} 360 1400 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=M24 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l94 lab=cui1}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l95 lab=pbias}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 680 1600 0 0 {name=M26 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1570 0 0 {name=l101 lab=cdi1}
C {devices/lab_pin.sym} 700 1630 0 0 {name=l102 lab=vss}
C {devices/lab_pin.sym} 660 1600 0 0 {name=l103 lab=ib}
C {devices/lab_pin.sym} 700 1600 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l109 lab=cui1}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l110 lab=v_int}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l111 lab=lib1}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l112 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 340 1800 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1770 0 0 {name=l113 lab=cui1}
C {devices/lab_pin.sym} 360 1830 0 0 {name=l114 lab=dump}
C {devices/lab_pin.sym} 320 1800 0 0 {name=l115 lab=li1}
C {devices/lab_pin.sym} 360 1800 0 0 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l125 lab=v_int}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l126 lab=cdi1}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l127 lab=ei1}
C {devices/lab_pin.sym} 20 2000 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 2000 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1970 0 0 {name=l129 lab=dump}
C {devices/lab_pin.sym} 360 2030 0 0 {name=l130 lab=cdi1}
C {devices/lab_pin.sym} 320 2000 0 0 {name=l131 lab=eib1}
C {devices/lab_pin.sym} 360 2000 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2650 0 0 {name=M38 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2620 0 0 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 20 2680 0 0 {name=l150 lab=lb2}
C {devices/lab_pin.sym} -20 2650 0 0 {name=l151 lab=late2}
C {devices/lab_pin.sym} 20 2650 0 0 {name=l152 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 2650 0 0 {name=M39 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 2620 0 0 {name=l153 lab=lb2}
C {devices/lab_pin.sym} 360 2680 0 0 {name=l154 lab=vss}
C {devices/lab_pin.sym} 320 2650 0 0 {name=l155 lab=late2}
C {devices/lab_pin.sym} 360 2650 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1360 2650 0 0 {name=M42 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 2620 0 0 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 1380 2680 0 0 {name=l166 lab=lim2}
C {devices/lab_pin.sym} 1340 2650 0 0 {name=l167 lab=lb2}
C {devices/lab_pin.sym} 1380 2650 0 0 {name=l168 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 2650 0 0 {name=M43 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 2620 0 0 {name=l169 lab=lim2}
C {devices/lab_pin.sym} 1720 2680 0 0 {name=l170 lab=li2}
C {devices/lab_pin.sym} 1680 2650 0 0 {name=l171 lab=int_hold}
C {devices/lab_pin.sym} 1720 2650 0 0 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2850 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2820 0 0 {name=l173 lab=li2}
C {devices/lab_pin.sym} 20 2880 0 0 {name=l174 lab=vss}
C {devices/lab_pin.sym} -20 2850 0 0 {name=l175 lab=lb2}
C {devices/lab_pin.sym} 20 2850 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 2850 0 0 {name=M45 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 2820 0 0 {name=l177 lab=li2}
C {devices/lab_pin.sym} 360 2880 0 0 {name=l178 lab=vss}
C {devices/lab_pin.sym} 320 2850 0 0 {name=l179 lab=int_hold}
C {devices/lab_pin.sym} 360 2850 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 3050 0 0 {name=M46 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3020 0 0 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 20 3080 0 0 {name=l182 lab=lib2}
C {devices/lab_pin.sym} -20 3050 0 0 {name=l183 lab=li2}
C {devices/lab_pin.sym} 20 3050 0 0 {name=l184 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 3050 0 0 {name=M47 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 3020 0 0 {name=l185 lab=lib2}
C {devices/lab_pin.sym} 360 3080 0 0 {name=l186 lab=vss}
C {devices/lab_pin.sym} 320 3050 0 0 {name=l187 lab=li2}
C {devices/lab_pin.sym} 360 3050 0 0 {name=l188 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 3250 0 0 {name=M48 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3220 0 0 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 20 3280 0 0 {name=l190 lab=eb2}
C {devices/lab_pin.sym} -20 3250 0 0 {name=l191 lab=early2}
C {devices/lab_pin.sym} 20 3250 0 0 {name=l192 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 3250 0 0 {name=M49 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 3220 0 0 {name=l193 lab=eb2}
C {devices/lab_pin.sym} 360 3280 0 0 {name=l194 lab=vss}
C {devices/lab_pin.sym} 320 3250 0 0 {name=l195 lab=early2}
C {devices/lab_pin.sym} 360 3250 0 0 {name=l196 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 680 3250 0 0 {name=M50 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 3220 0 0 {name=l197 lab=vdd}
C {devices/lab_pin.sym} 700 3280 0 0 {name=l198 lab=eim2}
C {devices/lab_pin.sym} 660 3250 0 0 {name=l199 lab=eb2}
C {devices/lab_pin.sym} 700 3250 0 0 {name=l200 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1020 3250 0 0 {name=M51 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 3220 0 0 {name=l201 lab=eim2}
C {devices/lab_pin.sym} 1040 3280 0 0 {name=l202 lab=ei2}
C {devices/lab_pin.sym} 1000 3250 0 0 {name=l203 lab=int_hold}
C {devices/lab_pin.sym} 1040 3250 0 0 {name=l204 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1360 3250 0 0 {name=M52 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 3220 0 0 {name=l205 lab=ei2}
C {devices/lab_pin.sym} 1380 3280 0 0 {name=l206 lab=vss}
C {devices/lab_pin.sym} 1340 3250 0 0 {name=l207 lab=eb2}
C {devices/lab_pin.sym} 1380 3250 0 0 {name=l208 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 3250 0 0 {name=M53 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 3220 0 0 {name=l209 lab=ei2}
C {devices/lab_pin.sym} 1720 3280 0 0 {name=l210 lab=vss}
C {devices/lab_pin.sym} 1680 3250 0 0 {name=l211 lab=int_hold}
C {devices/lab_pin.sym} 1720 3250 0 0 {name=l212 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 3450 0 0 {name=M54 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3420 0 0 {name=l213 lab=vdd}
C {devices/lab_pin.sym} 20 3480 0 0 {name=l214 lab=eib2}
C {devices/lab_pin.sym} -20 3450 0 0 {name=l215 lab=ei2}
C {devices/lab_pin.sym} 20 3450 0 0 {name=l216 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 3450 0 0 {name=M55 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 3420 0 0 {name=l217 lab=eib2}
C {devices/lab_pin.sym} 360 3480 0 0 {name=l218 lab=vss}
C {devices/lab_pin.sym} 320 3450 0 0 {name=l219 lab=ei2}
C {devices/lab_pin.sym} 360 3450 0 0 {name=l220 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 3650 0 0 {name=M56 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3620 0 0 {name=l221 lab=vdd}
C {devices/lab_pin.sym} 20 3680 0 0 {name=l222 lab=cui2}
C {devices/lab_pin.sym} -20 3650 0 0 {name=l223 lab=pbias}
C {devices/lab_pin.sym} 20 3650 0 0 {name=l224 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 680 3650 0 0 {name=M58 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 3620 0 0 {name=l229 lab=cdi2}
C {devices/lab_pin.sym} 700 3680 0 0 {name=l230 lab=vss}
C {devices/lab_pin.sym} 660 3650 0 0 {name=l231 lab=ib}
C {devices/lab_pin.sym} 700 3650 0 0 {name=l232 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 3850 0 0 {name=M60 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3820 0 0 {name=l237 lab=cui2}
C {devices/lab_pin.sym} 20 3880 0 0 {name=l238 lab=v_int}
C {devices/lab_pin.sym} -20 3850 0 0 {name=l239 lab=lib2}
C {devices/lab_pin.sym} 20 3850 0 0 {name=l240 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 340 3850 0 0 {name=M61 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 3820 0 0 {name=l241 lab=cui2}
C {devices/lab_pin.sym} 360 3880 0 0 {name=l242 lab=dump}
C {devices/lab_pin.sym} 320 3850 0 0 {name=l243 lab=li2}
C {devices/lab_pin.sym} 360 3850 0 0 {name=l244 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 4050 0 0 {name=M64 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4020 0 0 {name=l253 lab=v_int}
C {devices/lab_pin.sym} 20 4080 0 0 {name=l254 lab=cdi2}
C {devices/lab_pin.sym} -20 4050 0 0 {name=l255 lab=ei2}
C {devices/lab_pin.sym} 20 4050 0 0 {name=l256 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 4050 0 0 {name=M65 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 4020 0 0 {name=l257 lab=dump}
C {devices/lab_pin.sym} 360 4080 0 0 {name=l258 lab=cdi2}
C {devices/lab_pin.sym} 320 4050 0 0 {name=l259 lab=eib2}
C {devices/lab_pin.sym} 360 4050 0 0 {name=l260 lab=vss}
C {devices/capa.sym} 0 4700 0 0 {name=C1 m=1 value=2f}
C {devices/lab_pin.sym} 0 4670 0 0 {name=l277 lab=early}
C {devices/lab_pin.sym} 0 4730 0 0 {name=l278 lab=vss}
C {devices/capa.sym} 340 4700 0 0 {name=C2 m=1 value=2f}
C {devices/lab_pin.sym} 340 4670 0 0 {name=l279 lab=late}
C {devices/lab_pin.sym} 340 4730 0 0 {name=l280 lab=vss}
C {devices/capa.sym} 680 4700 0 0 {name=C3 m=1 value=2f}
C {devices/lab_pin.sym} 680 4670 0 0 {name=l281 lab=early2}
C {devices/lab_pin.sym} 680 4730 0 0 {name=l282 lab=vss}
C {devices/capa.sym} 1020 4700 0 0 {name=C4 m=1 value=2f}
C {devices/lab_pin.sym} 1020 4670 0 0 {name=l283 lab=late2}
C {devices/lab_pin.sym} 1020 4730 0 0 {name=l284 lab=vss}
C {devices/capa.sym} 1360 4700 0 0 {name=C5 m=1 value=10f}
C {devices/lab_pin.sym} 1360 4670 0 0 {name=l285 lab=int_hold}
C {devices/lab_pin.sym} 1360 4730 0 0 {name=l286 lab=vss}
C {devices/capa.sym} 1700 4700 0 0 {name=C6 m=1 value=10f}
C {devices/lab_pin.sym} 1700 4670 0 0 {name=l289 lab=v_int}
C {devices/lab_pin.sym} 1700 4730 0 0 {name=l290 lab=vss}
C {devices/capa.sym} 2040 4700 0 0 {name=C7 m=1 value=10f}
C {devices/lab_pin.sym} 2040 4670 0 0 {name=l291 lab=ib}
C {devices/lab_pin.sym} 2040 4730 0 0 {name=l292 lab=vss}
