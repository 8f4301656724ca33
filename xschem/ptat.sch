v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -900 -900 0 0 {name=p1 lab=out}
C {devices/iopin.sym} -900 -860 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -900 -820 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -600 -500 0 0 {name=M1 L=1 W=12 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -530 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -580 -470 0 0 {name=l2 lab=pa}
C {devices/lab_pin.sym} -620 -500 0 0 {name=l3 lab=pg}
C {devices/lab_pin.sym} -580 -500 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -300 -500 0 0 {name=M2 L=1 W=12 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -530 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} -280 -470 0 0 {name=l6 lab=pb}
C {devices/lab_pin.sym} -320 -500 0 0 {name=l7 lab=pg}
C {devices/lab_pin.sym} -280 -500 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -500 0 0 {name=M3 L=1 W=12 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -530 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 320 -470 0 0 {name=l10 lab=pc}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l11 lab=pg}
C {devices/lab_pin.sym} 320 -500 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 -300 0 0 {name=M4 L=1.5 W=6 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -580 -330 0 0 {name=l13 lab=pa}
C {devices/lab_pin.sym} -580 -270 0 0 {name=l14 lab=ng}
C {devices/lab_pin.sym} -620 -300 0 0 {name=l15 lab=pg}
C {devices/lab_pin.sym} -580 -300 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -300 0 0 {name=M5 L=1.5 W=6 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 -330 0 0 {name=l17 lab=pb}
C {devices/lab_pin.sym} -280 -270 0 0 {name=l18 lab=pg}
C {devices/lab_pin.sym} -320 -300 0 0 {name=l19 lab=pg}
C {devices/lab_pin.sym} -280 -300 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=M6 L=1.5 W=6 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l21 lab=pc}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l22 lab=nc}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l23 lab=pg}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l24 lab=vdd}
T {p mirror: 4 x 12/1 um a side at 7.9 uA, near weak inversion, so pg stays 0.55 V over vss at ss, -40 C, 1.71 V and leaves the n cascode M10 room} -640 -640 0 0 0.2 0.2 {}
T {p cascodes: lvt 6/1.5 um, gates on pg; the lower threshold gives M1, M2 and M3 0.31-0.43 V of vsd without a bias node. L = 1.5 um keeps pa on pb as pg follows vdd; a longer cascode slows the loop} -640 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 200 0 0 {name=M7 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 170 0 0 {name=l25 lab=na}
C {devices/lab_pin.sym} -580 230 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} -620 200 0 0 {name=l27 lab=ng}
C {devices/lab_pin.sym} -580 200 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -600 0 0 0 {name=M8 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -30 0 0 {name=l29 lab=ng}
C {devices/lab_pin.sym} -580 30 0 0 {name=l30 lab=na}
C {devices/lab_pin.sym} -620 0 0 0 {name=l31 lab=nc}
C {devices/lab_pin.sym} -580 0 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 200 0 0 {name=M9 L=1 W=8 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 170 0 0 {name=l33 lab=nb}
C {devices/lab_pin.sym} -280 230 0 0 {name=l34 lab=rs}
C {devices/lab_pin.sym} -320 200 0 0 {name=l35 lab=ng}
C {devices/lab_pin.sym} -280 200 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=M10 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -30 0 0 {name=l37 lab=pg}
C {devices/lab_pin.sym} -280 30 0 0 {name=l38 lab=nb}
C {devices/lab_pin.sym} -320 0 0 0 {name=l39 lab=nc}
C {devices/lab_pin.sym} -280 0 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -280 400 0 0 {name=R1 W=0.35 L=9.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -280 370 0 0 {name=l41 lab=rs}
C {devices/lab_pin.sym} -280 430 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} -300 400 0 0 {name=l43 lab=vss}
T {n diode: 8/1 um at 7.9 uA, weak inversion} -640 250 0 0 0.2 0.2 {}
T {K = 8: 8 x 8/1 um, so I = n VT ln 8 / R = 82 mV / 10.4 kOhm = 7.9 uA at tt, 27 C (n = 1.5); the current rises with VT, 35 % from -40 to 110 C} -340 250 0 0 0.2 0.2 {}
T {R1 = 9.5 um of 0.35 um high-po, 10.4 kOhm at 27 C, sized for the 7.9 uA the DAC share needs} -240 440 0 0 0.2 0.2 {}
T {n cascodes: 4/2 um; they hold the drains of M7 and M9 at 0.23-0.38 V while pg follows vdd} -640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M13 L=2 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l44 lab=nc}
C {devices/lab_pin.sym} 320 30 0 0 {name=l45 lab=nd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l46 lab=nc}
C {devices/lab_pin.sym} 320 0 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=M14 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l48 lab=nd}
C {devices/lab_pin.sym} 320 230 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 280 200 0 0 {name=l50 lab=nd}
C {devices/lab_pin.sym} 320 200 0 0 {name=l51 lab=vss}
T {cascode bias: M3 copies half the core current, 3.9 uA, into lvt 4.5/2 um over lvt 16/1 um, which puts nc at 0.98-1.23 V; two diodes near weak inversion let nc fall with temperature as ng does, and recover quickly from the start-up kick} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M11 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l52 lab=no}
C {devices/lab_pin.sym} 620 230 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 580 200 0 0 {name=l54 lab=ng}
C {devices/lab_pin.sym} 620 200 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M12 L=6 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l56 lab=out}
C {devices/lab_pin.sym} 620 30 0 0 {name=l57 lab=no}
C {devices/lab_pin.sym} 580 0 0 0 {name=l58 lab=nc}
C {devices/lab_pin.sym} 620 0 0 0 {name=l59 lab=vss}
T {output copy: one unit of M7, so out sinks the core current} 640 250 0 0 0.2 0.2 {}
T {output cascode: 12/6 um; the DAC holds out at only 0.56 V at ss, -40 C, 1.71 V, so one long cascode rather than two} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -500 0 0 {name=M15 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -530 0 0 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 1020 -470 0 0 {name=l61 lab=su}
C {devices/lab_pin.sym} 980 -500 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1020 -500 0 0 {name=l63 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=M16 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l64 lab=su}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l65 lab=sx}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l66 lab=ng}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=M17 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -130 0 0 {name=l68 lab=sx}
C {devices/lab_pin.sym} 1020 -70 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l70 lab=nc}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l71 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -300 0 0 {name=M18 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -330 0 0 {name=l72 lab=pg}
C {devices/lab_pin.sym} 1320 -270 0 0 {name=l73 lab=vss}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l74 lab=su}
C {devices/lab_pin.sym} 1320 -300 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -500 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -530 0 0 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 1300 -470 0 0 {name=l77 lab=su}
T {start-up: M15, 0.42/8 um, always on at about 1.4 uA, holds su high until both ng and nc are up (M16, 4/1 um, and M17, 2/0.5 um, sink more than twice that when running); while su is high M18, 1/0.5 um, pulls pg down within 10 ns. C1, 5 x 5 um MIM, lifts su with the supply ramp. Running, su sits under 50 mV and M18 is off, so the start-up adds nothing to out} 960 -640 0 0 0.2 0.2 {}
