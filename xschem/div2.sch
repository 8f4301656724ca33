v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {master, toggles after clk falls} -200 -120 0 0 0.2 0.2 {}
T {slave, toggles after clk rises} 200 -120 0 0 0.2 0.2 {}
T {output buffers, one a phase} -300 120 0 0 0.2 0.2 {}
T {1/2 um: keeps the latch node light} -260 220 0 0 0.2 0.2 {}
T {fanout 4 to the final stage} -260 360 0 0 0.2 0.2 {}
T {4/8 um: 200 ps edges} -40 220 0 0 0.2 0.2 {}
T {into 150 fF of flop clocks} -40 360 0 0 0.2 0.2 {}
T {1/2 um: keeps the latch node light} 240 220 0 0 0.2 0.2 {}
T {fanout 4 to the final stage} 240 360 0 0 0.2 0.2 {}
T {4/8 um: 200 ps edges} 460 220 0 0 0.2 0.2 {}
T {into 150 fF of flop clocks} 460 360 0 0 0.2 0.2 {}
T {1/2 um: keeps the latch node light} 740 220 0 0 0.2 0.2 {}
T {fanout 4 to the final stage} 740 360 0 0 0.2 0.2 {}
T {4/8 um: 200 ps edges} 960 220 0 0 0.2 0.2 {}
T {into 150 fF of flop clocks} 960 360 0 0 0.2 0.2 {}
T {1/2 um: keeps the latch node light} 1240 220 0 0 0.2 0.2 {}
T {fanout 4 to the final stage} 1240 360 0 0 0.2 0.2 {}
T {4/8 um: 200 ps edges} 1460 220 0 0 0.2 0.2 {}
T {into 150 fF of flop clocks} 1460 360 0 0 0.2 0.2 {}
T {pin wires: 2 fF local, 10 fF on the flop clock lines} -300 480 0 0 0.2 0.2 {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -600 -360 0 0 {name=p2 lab=clkb}
C {devices/ipin.sym} -600 -320 0 0 {name=p3 lab=rst_n}
C {devices/opin.sym} -600 -280 0 0 {name=p4 lab=i}
C {devices/opin.sym} -600 -240 0 0 {name=p5 lab=ib}
C {devices/opin.sym} -600 -200 0 0 {name=p6 lab=q}
C {devices/opin.sym} -600 -160 0 0 {name=p7 lab=qb}
C {devices/iopin.sym} -600 -120 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -600 -80 0 0 {name=p9 lab=vss}
C {latch.sym} -100 -60 0 0 {name=x1}
C {devices/lab_pin.sym} -140 -60 0 0 {name=l1 lab=sb}
C {devices/lab_pin.sym} -140 -50 0 0 {name=l2 lab=clkb}
C {devices/lab_pin.sym} -140 -40 0 0 {name=l3 lab=clk}
C {devices/lab_pin.sym} -140 -30 0 0 {name=l4 lab=rst_n}
C {devices/lab_pin.sym} -140 -20 0 0 {name=l5 lab=m}
C {devices/lab_pin.sym} -140 -10 0 0 {name=l6 lab=mb}
C {devices/lab_pin.sym} -140 0 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} -140 10 0 0 {name=l8 lab=vss}
C {latch.sym} 300 -60 0 0 {name=x2}
C {devices/lab_pin.sym} 260 -60 0 0 {name=l9 lab=m}
C {devices/lab_pin.sym} 260 -50 0 0 {name=l10 lab=clk}
C {devices/lab_pin.sym} 260 -40 0 0 {name=l11 lab=clkb}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l12 lab=rst_n}
C {devices/lab_pin.sym} 260 -20 0 0 {name=l13 lab=s}
C {devices/lab_pin.sym} 260 -10 0 0 {name=l14 lab=sb}
C {devices/lab_pin.sym} 260 0 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 260 10 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -300 240 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 210 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -280 270 0 0 {name=l18 lab=ia}
C {devices/lab_pin.sym} -320 240 0 0 {name=l19 lab=mb}
C {devices/lab_pin.sym} -280 240 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 380 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 350 0 0 {name=l21 lab=ia}
C {devices/lab_pin.sym} -280 410 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} -320 380 0 0 {name=l23 lab=mb}
C {devices/lab_pin.sym} -280 380 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -80 240 0 0 {name=M3 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -60 210 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -60 270 0 0 {name=l26 lab=i}
C {devices/lab_pin.sym} -100 240 0 0 {name=l27 lab=ia}
C {devices/lab_pin.sym} -60 240 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -80 380 0 0 {name=M4 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -60 350 0 0 {name=l29 lab=i}
C {devices/lab_pin.sym} -60 410 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} -100 380 0 0 {name=l31 lab=ia}
C {devices/lab_pin.sym} -60 380 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 240 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 210 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 220 270 0 0 {name=l34 lab=iba}
C {devices/lab_pin.sym} 180 240 0 0 {name=l35 lab=m}
C {devices/lab_pin.sym} 220 240 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 380 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 350 0 0 {name=l37 lab=iba}
C {devices/lab_pin.sym} 220 410 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 180 380 0 0 {name=l39 lab=m}
C {devices/lab_pin.sym} 220 380 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 240 0 0 {name=M7 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 210 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 440 270 0 0 {name=l42 lab=ib}
C {devices/lab_pin.sym} 400 240 0 0 {name=l43 lab=iba}
C {devices/lab_pin.sym} 440 240 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 380 0 0 {name=M8 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 350 0 0 {name=l45 lab=ib}
C {devices/lab_pin.sym} 440 410 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 400 380 0 0 {name=l47 lab=iba}
C {devices/lab_pin.sym} 440 380 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 240 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 210 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 720 270 0 0 {name=l50 lab=qa}
C {devices/lab_pin.sym} 680 240 0 0 {name=l51 lab=sb}
C {devices/lab_pin.sym} 720 240 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 380 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 350 0 0 {name=l53 lab=qa}
C {devices/lab_pin.sym} 720 410 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 680 380 0 0 {name=l55 lab=sb}
C {devices/lab_pin.sym} 720 380 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 920 240 0 0 {name=M11 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 210 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 940 270 0 0 {name=l58 lab=q}
C {devices/lab_pin.sym} 900 240 0 0 {name=l59 lab=qa}
C {devices/lab_pin.sym} 940 240 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 920 380 0 0 {name=M12 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 350 0 0 {name=l61 lab=q}
C {devices/lab_pin.sym} 940 410 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 900 380 0 0 {name=l63 lab=qa}
C {devices/lab_pin.sym} 940 380 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 240 0 0 {name=M13 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 210 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l66 lab=qba}
C {devices/lab_pin.sym} 1180 240 0 0 {name=l67 lab=s}
C {devices/lab_pin.sym} 1220 240 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 380 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l69 lab=qba}
C {devices/lab_pin.sym} 1220 410 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 1180 380 0 0 {name=l71 lab=s}
C {devices/lab_pin.sym} 1220 380 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1420 240 0 0 {name=M15 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1440 210 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1440 270 0 0 {name=l74 lab=qb}
C {devices/lab_pin.sym} 1400 240 0 0 {name=l75 lab=qba}
C {devices/lab_pin.sym} 1440 240 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1420 380 0 0 {name=M16 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1440 350 0 0 {name=l77 lab=qb}
C {devices/lab_pin.sym} 1440 410 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 1400 380 0 0 {name=l79 lab=qba}
C {devices/lab_pin.sym} 1440 380 0 0 {name=l80 lab=vss}
C {devices/capa.sym} -300 580 0 0 {name=C1 m=1 value=2f}
C {devices/lab_pin.sym} -300 550 0 0 {name=l81 lab=clk}
C {devices/lab_pin.sym} -300 610 0 0 {name=l82 lab=vss}
C {devices/capa.sym} -200 580 0 0 {name=C2 m=1 value=2f}
C {devices/lab_pin.sym} -200 550 0 0 {name=l83 lab=clkb}
C {devices/lab_pin.sym} -200 610 0 0 {name=l84 lab=vss}
C {devices/capa.sym} -100 580 0 0 {name=C3 m=1 value=2f}
C {devices/lab_pin.sym} -100 550 0 0 {name=l85 lab=rst_n}
C {devices/lab_pin.sym} -100 610 0 0 {name=l86 lab=vss}
C {devices/capa.sym} 0 580 0 0 {name=C4 m=1 value=10f}
C {devices/lab_pin.sym} 0 550 0 0 {name=l87 lab=i}
C {devices/lab_pin.sym} 0 610 0 0 {name=l88 lab=vss}
C {devices/capa.sym} 100 580 0 0 {name=C5 m=1 value=10f}
C {devices/lab_pin.sym} 100 550 0 0 {name=l89 lab=ib}
C {devices/lab_pin.sym} 100 610 0 0 {name=l90 lab=vss}
C {devices/capa.sym} 200 580 0 0 {name=C6 m=1 value=10f}
C {devices/lab_pin.sym} 200 550 0 0 {name=l91 lab=q}
C {devices/lab_pin.sym} 200 610 0 0 {name=l92 lab=vss}
C {devices/capa.sym} 300 580 0 0 {name=C7 m=1 value=10f}
C {devices/lab_pin.sym} 300 550 0 0 {name=l93 lab=qb}
C {devices/lab_pin.sym} 300 610 0 0 {name=l94 lab=vss}
