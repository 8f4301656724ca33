v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {decides at the crossing of in and inb, not at a threshold: a ring phase is above its own mid-swing for only 42-46 % of the period, but it crosses its complement twice, half a period apart} -900 -560 0 0 0.2 0.2 {}
T {two copies of one amplifier with the phases swapped; tying their inverters puts both edges at the mean of the two, so the duty cycle holds 50 % whatever the edge shapes} -900 -520 0 0 0.2 0.2 {}
T {tail: 2 um, gate on vss; 80 uA on average at tt, 140 uA while the pair switches} -260 -330 0 0 0.2 0.2 {}
T {pair: 2 um each, about 5 fF on each phase; normal threshold, so the tail node and the high output sit near vdd} -660 -180 0 0 0.2 0.2 {}
T {other phase low pushes amp_a up straight from the tail} -60 -130 0 0 0.2 0.2 {}
T {mirror: low threshold, W = 2 um at L = 0.5 um for matching; 10 mV between diode and mirror moves the edge by 2 ps} -660 180 0 0 0.2 0.2 {}
T {tail, as in the first amplifier} 540 -330 0 0 0.2 0.2 {}
T {pair, phases swapped: amp_b is the mirror image of amp_a} 140 -180 0 0 0.2 0.2 {}
T {mirror, as in the first amplifier} 140 180 0 0 0.2 0.2 {}
T {first inverters: n 2 um, p 2x n; both amplifier outputs see the same load} 1260 -170 0 0 0.2 0.2 {}
T {tie: 3/1.5 um, 3/4 of the first inverters, pulls tied_a and tied_b to switch together} 1860 -170 0 0 0.2 0.2 {}
T {taper: 6/2.5 um, 1.4x the first inverter, as tied_a also drives the tie} 2560 -170 0 0 0.2 0.2 {}
T {predrive: p 9 um, 2x n where the other stages have 2.7x: out falls 16-27 ps late (duty 50.8-51.8 %), so the opposite slicer precharges after this one has sampled; with p 12 um the kickback at sampling read 3.1 mV at ss, 110 C} 2960 -210 0 0 0.2 0.2 {}
T {final: 10-90 % edges within 65 ps into 90 fF at ss, 1.71 V; p 3x n for even edges} 3360 -170 0 0 0.2 0.2 {}
T {wires: 5 fF from the ring on each phase, 20 fF for the clock net across the lane} -900 400 0 0 0.2 0.2 {}
C {devices/ipin.sym} -900 -400 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -900 -360 0 0 {name=p2 lab=inb}
C {devices/opin.sym} -900 -320 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -900 -280 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -900 -240 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -300 -300 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -330 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -280 -270 0 0 {name=l2 lab=tail_a}
C {devices/lab_pin.sym} -320 -300 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} -280 -300 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -500 -100 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -130 0 0 {name=l5 lab=tail_a}
C {devices/lab_pin.sym} -480 -70 0 0 {name=l6 lab=mirror_a}
C {devices/lab_pin.sym} -520 -100 0 0 {name=l7 lab=in}
C {devices/lab_pin.sym} -480 -100 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -100 -100 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -130 0 0 {name=l9 lab=tail_a}
C {devices/lab_pin.sym} -80 -70 0 0 {name=l10 lab=amp_a}
C {devices/lab_pin.sym} -120 -100 0 0 {name=l11 lab=inb}
C {devices/lab_pin.sym} -80 -100 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 100 0 0 {name=M4 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -480 70 0 0 {name=l13 lab=mirror_a}
C {devices/lab_pin.sym} -480 130 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} -520 100 0 0 {name=l15 lab=mirror_a}
C {devices/lab_pin.sym} -480 100 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 100 0 0 {name=M5 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 70 0 0 {name=l17 lab=amp_a}
C {devices/lab_pin.sym} -80 130 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} -120 100 0 0 {name=l19 lab=mirror_a}
C {devices/lab_pin.sym} -80 100 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -330 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 520 -270 0 0 {name=l22 lab=tail_b}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l25 lab=tail_b}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l26 lab=mirror_b}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l27 lab=inb}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 -100 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -130 0 0 {name=l29 lab=tail_b}
C {devices/lab_pin.sym} 720 -70 0 0 {name=l30 lab=amp_b}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l31 lab=in}
C {devices/lab_pin.sym} 720 -100 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=M9 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 0 {name=l33 lab=mirror_b}
C {devices/lab_pin.sym} 320 130 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 280 100 0 0 {name=l35 lab=mirror_b}
C {devices/lab_pin.sym} 320 100 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 100 0 0 {name=M10 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 0 {name=l37 lab=amp_b}
C {devices/lab_pin.sym} 720 130 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 680 100 0 0 {name=l39 lab=mirror_b}
C {devices/lab_pin.sym} 720 100 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -100 0 0 {name=M11 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -130 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1320 -70 0 0 {name=l42 lab=tied_a}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l43 lab=amp_a}
C {devices/lab_pin.sym} 1320 -100 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=M12 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 70 0 0 {name=l45 lab=tied_a}
C {devices/lab_pin.sym} 1320 130 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l47 lab=amp_a}
C {devices/lab_pin.sym} 1320 100 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=M13 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -130 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1620 -70 0 0 {name=l50 lab=tied_b}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l51 lab=amp_b}
C {devices/lab_pin.sym} 1620 -100 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 70 0 0 {name=l53 lab=tied_b}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l55 lab=amp_b}
C {devices/lab_pin.sym} 1620 100 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -100 0 0 {name=M15 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -130 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1920 -70 0 0 {name=l58 lab=tied_b}
C {devices/lab_pin.sym} 1880 -100 0 0 {name=l59 lab=tied_a}
C {devices/lab_pin.sym} 1920 -100 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 100 0 0 {name=M16 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 70 0 0 {name=l61 lab=tied_b}
C {devices/lab_pin.sym} 1920 130 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l63 lab=tied_a}
C {devices/lab_pin.sym} 1920 100 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -100 0 0 {name=M17 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -130 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 2220 -70 0 0 {name=l66 lab=tied_a}
C {devices/lab_pin.sym} 2180 -100 0 0 {name=l67 lab=tied_b}
C {devices/lab_pin.sym} 2220 -100 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 100 0 0 {name=M18 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 70 0 0 {name=l69 lab=tied_a}
C {devices/lab_pin.sym} 2220 130 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l71 lab=tied_b}
C {devices/lab_pin.sym} 2220 100 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -100 0 0 {name=M19 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -130 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 2620 -70 0 0 {name=l74 lab=taper}
C {devices/lab_pin.sym} 2580 -100 0 0 {name=l75 lab=tied_a}
C {devices/lab_pin.sym} 2620 -100 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 100 0 0 {name=M20 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 70 0 0 {name=l77 lab=taper}
C {devices/lab_pin.sym} 2620 130 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 2580 100 0 0 {name=l79 lab=tied_a}
C {devices/lab_pin.sym} 2620 100 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -100 0 0 {name=M21 L=0.15 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -130 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 3020 -70 0 0 {name=l82 lab=predrive}
C {devices/lab_pin.sym} 2980 -100 0 0 {name=l83 lab=taper}
C {devices/lab_pin.sym} 3020 -100 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 100 0 0 {name=M22 L=0.15 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 70 0 0 {name=l85 lab=predrive}
C {devices/lab_pin.sym} 3020 130 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 2980 100 0 0 {name=l87 lab=taper}
C {devices/lab_pin.sym} 3020 100 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -100 0 0 {name=M23 L=0.15 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -130 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 3420 -70 0 0 {name=l90 lab=out}
C {devices/lab_pin.sym} 3380 -100 0 0 {name=l91 lab=predrive}
C {devices/lab_pin.sym} 3420 -100 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3400 100 0 0 {name=M24 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 70 0 0 {name=l93 lab=out}
C {devices/lab_pin.sym} 3420 130 0 0 {name=l94 lab=vss}
C {devices/lab_pin.sym} 3380 100 0 0 {name=l95 lab=predrive}
C {devices/lab_pin.sym} 3420 100 0 0 {name=l96 lab=vss}
C {devices/capa.sym} -800 500 0 0 {name=C1 m=1 value=5f}
C {devices/lab_pin.sym} -800 470 0 0 {name=l97 lab=in}
C {devices/lab_pin.sym} -800 530 0 0 {name=l98 lab=vss}
C {devices/capa.sym} -700 500 0 0 {name=C2 m=1 value=5f}
C {devices/lab_pin.sym} -700 470 0 0 {name=l99 lab=inb}
C {devices/lab_pin.sym} -700 530 0 0 {name=l100 lab=vss}
C {devices/capa.sym} -600 500 0 0 {name=C3 m=1 value=20f}
C {devices/lab_pin.sym} -600 470 0 0 {name=l101 lab=out}
C {devices/lab_pin.sym} -600 530 0 0 {name=l102 lab=vss}
