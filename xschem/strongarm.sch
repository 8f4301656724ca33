v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input pair: 7/0.4 um, 2.8 um2 each for offset; the shorter channel integrates faster} -150 260 0 0 0.2 0.2 {}
T {tail: 5 um for a short integration; its common-mode kick settles through 400 ohm within 100 ps} 50 420 0 0 0.2 0.2 {}
T {latch nfets: 2/0.2 um, the longer channel for offset} -150 100 0 0 0.2 0.2 {}
T {latch pfets: 0.6 um, weak, so the outputs fall fast and the x nodes kick less when they part} -150 -60 0 0 0.2 0.2 {}
T {output precharge: 1 um settles to 1 mV within the ss precharge phase} -450 -60 0 0 0.2 0.2 {}
T {x-node precharge: 1.5 um, both x nodes rise together, so the reset kicks little differential} -450 100 0 0 0.2 0.2 {}
T {isolation inverters: p 1.5 um, n minimum, switch early on the falling core node; a larger p costs supply current} 950 -60 0 0 0.2 0.2 {}
T {pull-downs: 1.5 um, q falls about as fast as it rises} 950 240 0 0 0.2 0.2 {}
T {keeper: minimum, holds the outputs through precharge and never fights the drivers} 950 420 0 0 0.2 0.2 {}
T {second inverters: n 1.5 um for a fast falling setn and rstn} 1300 -60 0 0 0.2 0.2 {}
T {pull-ups: 3.5 um, q rises within 10 ps of the other side falling} 1300 240 0 0 0.2 0.2 {}
T {wire estimates: inputs 25 um, clock 50 um, outputs 25 um} -900 600 0 0 0.2 0.2 {}
C {devices/ipin.sym} -900 -300 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -900 -260 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -900 -220 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -900 -180 0 0 {name=p4 lab=q}
C {devices/opin.sym} -900 -140 0 0 {name=p5 lab=qb}
C {devices/iopin.sym} -900 -100 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -900 -60 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 300 0 0 {name=M1 L=0.4 W=7 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 270 0 0 {name=l1 lab=xp}
C {devices/lab_pin.sym} -180 330 0 0 {name=l2 lab=tail}
C {devices/lab_pin.sym} -220 300 0 0 {name=l3 lab=inp}
C {devices/lab_pin.sym} -180 300 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M2 L=0.4 W=7 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l5 lab=xn}
C {devices/lab_pin.sym} 220 330 0 0 {name=l6 lab=tail}
C {devices/lab_pin.sym} 180 300 0 0 {name=l7 lab=inn}
C {devices/lab_pin.sym} 220 300 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 460 0 0 {name=M0 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} 20 490 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} -20 460 0 0 {name=l11 lab=clk}
C {devices/lab_pin.sym} 20 460 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 140 0 0 {name=M3 L=0.2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 110 0 0 {name=l13 lab=setb}
C {devices/lab_pin.sym} -180 170 0 0 {name=l14 lab=xp}
C {devices/lab_pin.sym} -220 140 0 0 {name=l15 lab=rstb}
C {devices/lab_pin.sym} -180 140 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 140 0 0 {name=M4 L=0.2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 110 0 0 {name=l17 lab=rstb}
C {devices/lab_pin.sym} 220 170 0 0 {name=l18 lab=xn}
C {devices/lab_pin.sym} 180 140 0 0 {name=l19 lab=setb}
C {devices/lab_pin.sym} 220 140 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 -20 0 0 {name=M5 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -50 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} -180 10 0 0 {name=l22 lab=setb}
C {devices/lab_pin.sym} -220 -20 0 0 {name=l23 lab=rstb}
C {devices/lab_pin.sym} -180 -20 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -20 0 0 {name=M6 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 220 10 0 0 {name=l26 lab=rstb}
C {devices/lab_pin.sym} 180 -20 0 0 {name=l27 lab=setb}
C {devices/lab_pin.sym} 220 -20 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -500 -20 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -50 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} -480 10 0 0 {name=l30 lab=setb}
C {devices/lab_pin.sym} -520 -20 0 0 {name=l31 lab=clk}
C {devices/lab_pin.sym} -480 -20 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 -20 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -50 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 520 10 0 0 {name=l34 lab=rstb}
C {devices/lab_pin.sym} 480 -20 0 0 {name=l35 lab=clk}
C {devices/lab_pin.sym} 520 -20 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -500 140 0 0 {name=M9 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 110 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} -480 170 0 0 {name=l38 lab=xp}
C {devices/lab_pin.sym} -520 140 0 0 {name=l39 lab=clk}
C {devices/lab_pin.sym} -480 140 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 140 0 0 {name=M10 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 110 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 520 170 0 0 {name=l42 lab=xn}
C {devices/lab_pin.sym} 480 140 0 0 {name=l43 lab=clk}
C {devices/lab_pin.sym} 520 140 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 -20 0 0 {name=M11 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -50 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 920 10 0 0 {name=l46 lab=set}
C {devices/lab_pin.sym} 880 -20 0 0 {name=l47 lab=setb}
C {devices/lab_pin.sym} 920 -20 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 0 {name=l49 lab=set}
C {devices/lab_pin.sym} 920 130 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 880 100 0 0 {name=l51 lab=setb}
C {devices/lab_pin.sym} 920 100 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -20 0 0 {name=M13 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -50 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1120 10 0 0 {name=l54 lab=rst}
C {devices/lab_pin.sym} 1080 -20 0 0 {name=l55 lab=rstb}
C {devices/lab_pin.sym} 1120 -20 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 70 0 0 {name=l57 lab=rst}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l59 lab=rstb}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 280 0 0 {name=M15 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 250 0 0 {name=l61 lab=q}
C {devices/lab_pin.sym} 920 310 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 880 280 0 0 {name=l63 lab=rst}
C {devices/lab_pin.sym} 920 280 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 280 0 0 {name=M16 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 250 0 0 {name=l65 lab=qb}
C {devices/lab_pin.sym} 1120 310 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1080 280 0 0 {name=l67 lab=set}
C {devices/lab_pin.sym} 1120 280 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 460 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 430 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 920 490 0 0 {name=l70 lab=q}
C {devices/lab_pin.sym} 880 460 0 0 {name=l71 lab=qb}
C {devices/lab_pin.sym} 920 460 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 580 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 550 0 0 {name=l73 lab=q}
C {devices/lab_pin.sym} 920 610 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 880 580 0 0 {name=l75 lab=qb}
C {devices/lab_pin.sym} 920 580 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 460 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 430 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1120 490 0 0 {name=l78 lab=qb}
C {devices/lab_pin.sym} 1080 460 0 0 {name=l79 lab=q}
C {devices/lab_pin.sym} 1120 460 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 580 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 550 0 0 {name=l81 lab=qb}
C {devices/lab_pin.sym} 1120 610 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 1080 580 0 0 {name=l83 lab=q}
C {devices/lab_pin.sym} 1120 580 0 0 {name=l84 lab=vss}
C {devices/capa.sym} -900 700 0 0 {name=C1 m=1 value=5f}
C {devices/lab_pin.sym} -900 670 0 0 {name=l85 lab=inp}
C {devices/lab_pin.sym} -900 730 0 0 {name=l86 lab=vss}
C {devices/capa.sym} -780 700 0 0 {name=C2 m=1 value=5f}
C {devices/lab_pin.sym} -780 670 0 0 {name=l87 lab=inn}
C {devices/lab_pin.sym} -780 730 0 0 {name=l88 lab=vss}
C {devices/capa.sym} -660 700 0 0 {name=C3 m=1 value=10f}
C {devices/lab_pin.sym} -660 670 0 0 {name=l89 lab=clk}
C {devices/lab_pin.sym} -660 730 0 0 {name=l90 lab=vss}
C {devices/capa.sym} -540 700 0 0 {name=C4 m=1 value=5f}
C {devices/lab_pin.sym} -540 670 0 0 {name=l91 lab=q}
C {devices/lab_pin.sym} -540 730 0 0 {name=l92 lab=vss}
C {devices/capa.sym} -420 700 0 0 {name=C5 m=1 value=5f}
C {devices/lab_pin.sym} -420 670 0 0 {name=l93 lab=qb}
C {devices/lab_pin.sym} -420 730 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -20 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 10 0 0 {name=l100 lab=setn}
C {devices/lab_pin.sym} 1320 -50 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 1280 -20 0 0 {name=l102 lab=set}
C {devices/lab_pin.sym} 1320 -20 0 0 {name=l103 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=M22 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 70 0 0 {name=l104 lab=setn}
C {devices/lab_pin.sym} 1320 130 0 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l106 lab=set}
C {devices/lab_pin.sym} 1320 100 0 0 {name=l107 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -20 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 10 0 0 {name=l108 lab=rstn}
C {devices/lab_pin.sym} 1520 -50 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 1480 -20 0 0 {name=l110 lab=rst}
C {devices/lab_pin.sym} 1520 -20 0 0 {name=l111 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=M24 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l112 lab=rstn}
C {devices/lab_pin.sym} 1520 130 0 0 {name=l113 lab=vss}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l114 lab=rst}
C {devices/lab_pin.sym} 1520 100 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 280 0 0 {name=M25 L=0.15 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 310 0 0 {name=l116 lab=q}
C {devices/lab_pin.sym} 1320 250 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 1280 280 0 0 {name=l118 lab=setn}
C {devices/lab_pin.sym} 1320 280 0 0 {name=l119 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 280 0 0 {name=M26 L=0.15 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 310 0 0 {name=l120 lab=qb}
C {devices/lab_pin.sym} 1520 250 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 1480 280 0 0 {name=l122 lab=rstn}
C {devices/lab_pin.sym} 1520 280 0 0 {name=l123 lab=vdd}
