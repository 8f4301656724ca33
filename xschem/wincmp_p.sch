v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail: 4 um long, a few uA, so the gates draw their channel charge slowly (kickback)} 50 -380 0 0 0.2 0.2 {}
T {input pair: lvt for overdrive at 0.7 V, 6 um2 each for 6 mV offset sigma} -150 -220 0 0 0.2 0.2 {}
T {latch pfets: offset divided by the pair gain} -150 -60 0 0 0.2 0.2 {}
T {latch nfets: match the pfets} -150 100 0 0 0.2 0.2 {}
T {output discharge: minimum} -450 100 0 0 0.2 0.2 {}
T {x-node discharge: minimum} -450 -60 0 0 0.2 0.2 {}
T {clock inverter: drives the tail and discharge gates} -450 -380 0 0 0.2 0.2 {}
T {isolation inverters: threshold near 1.2 V, blind to the slow common-mode rise of the core} 950 -60 0 0 0.2 0.2 {}
T {set/reset pull-ups: overpower the long keeper nfet} 950 240 0 0 0.2 0.2 {}
T {keeper: holds q between evaluations} 950 420 0 0 0.2 0.2 {}
T {wire estimates: block-to-block nets} -900 600 0 0 0.2 0.2 {}
C {devices/ipin.sym} -900 -300 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -900 -260 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -900 -220 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -900 -180 0 0 {name=p4 lab=q}
C {devices/iopin.sym} -900 -140 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -900 -100 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -340 0 0 {name=M0 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -310 0 0 {name=l2 lab=tail}
C {devices/lab_pin.sym} -20 -340 0 0 {name=l3 lab=clkb}
C {devices/lab_pin.sym} 20 -340 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -180 0 0 {name=M1 L=1 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -180 -210 0 0 {name=l5 lab=tail}
C {devices/lab_pin.sym} -180 -150 0 0 {name=l6 lab=xp}
C {devices/lab_pin.sym} -220 -180 0 0 {name=l7 lab=inp}
C {devices/lab_pin.sym} -180 -180 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -180 0 0 {name=M2 L=1 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -210 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l10 lab=xn}
C {devices/lab_pin.sym} 180 -180 0 0 {name=l11 lab=inn}
C {devices/lab_pin.sym} 220 -180 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -200 -20 0 0 {name=M3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -50 0 0 {name=l13 lab=xp}
C {devices/lab_pin.sym} -180 10 0 0 {name=l14 lab=set}
C {devices/lab_pin.sym} -220 -20 0 0 {name=l15 lab=rst}
C {devices/lab_pin.sym} -180 -20 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -20 0 0 {name=M4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l17 lab=xn}
C {devices/lab_pin.sym} 220 10 0 0 {name=l18 lab=rst}
C {devices/lab_pin.sym} 180 -20 0 0 {name=l19 lab=set}
C {devices/lab_pin.sym} 220 -20 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 140 0 0 {name=M5 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 110 0 0 {name=l21 lab=set}
C {devices/lab_pin.sym} -180 170 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} -220 140 0 0 {name=l23 lab=rst}
C {devices/lab_pin.sym} -180 140 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 140 0 0 {name=M6 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 110 0 0 {name=l25 lab=rst}
C {devices/lab_pin.sym} 220 170 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 180 140 0 0 {name=l27 lab=set}
C {devices/lab_pin.sym} 220 140 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -500 140 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 110 0 0 {name=l29 lab=set}
C {devices/lab_pin.sym} -480 170 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} -520 140 0 0 {name=l31 lab=clkb}
C {devices/lab_pin.sym} -480 140 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 140 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 110 0 0 {name=l33 lab=rst}
C {devices/lab_pin.sym} 520 170 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 480 140 0 0 {name=l35 lab=clkb}
C {devices/lab_pin.sym} 520 140 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -500 -20 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -50 0 0 {name=l37 lab=xp}
C {devices/lab_pin.sym} -480 10 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} -520 -20 0 0 {name=l39 lab=clkb}
C {devices/lab_pin.sym} -480 -20 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -20 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -50 0 0 {name=l41 lab=xn}
C {devices/lab_pin.sym} 520 10 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 480 -20 0 0 {name=l43 lab=clkb}
C {devices/lab_pin.sym} 520 -20 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -500 -340 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -370 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} -480 -310 0 0 {name=l46 lab=clkb}
C {devices/lab_pin.sym} -520 -340 0 0 {name=l47 lab=clk}
C {devices/lab_pin.sym} -480 -340 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -500 -200 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -230 0 0 {name=l49 lab=clkb}
C {devices/lab_pin.sym} -480 -170 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} -520 -200 0 0 {name=l51 lab=clk}
C {devices/lab_pin.sym} -480 -200 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -20 0 0 {name=M13 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -50 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 920 10 0 0 {name=l54 lab=setb}
C {devices/lab_pin.sym} 880 -20 0 0 {name=l55 lab=set}
C {devices/lab_pin.sym} 920 -20 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M14 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 0 {name=l57 lab=setb}
C {devices/lab_pin.sym} 920 130 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 880 100 0 0 {name=l59 lab=set}
C {devices/lab_pin.sym} 920 100 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -20 0 0 {name=M15 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -50 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1120 10 0 0 {name=l62 lab=rstb}
C {devices/lab_pin.sym} 1080 -20 0 0 {name=l63 lab=rst}
C {devices/lab_pin.sym} 1120 -20 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=M16 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 70 0 0 {name=l65 lab=rstb}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l67 lab=rst}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 280 0 0 {name=M17 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 250 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 920 310 0 0 {name=l70 lab=q}
C {devices/lab_pin.sym} 880 280 0 0 {name=l71 lab=setb}
C {devices/lab_pin.sym} 920 280 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 280 0 0 {name=M18 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 250 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1120 310 0 0 {name=l74 lab=qb}
C {devices/lab_pin.sym} 1080 280 0 0 {name=l75 lab=rstb}
C {devices/lab_pin.sym} 1120 280 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 460 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 430 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 920 490 0 0 {name=l78 lab=q}
C {devices/lab_pin.sym} 880 460 0 0 {name=l79 lab=qb}
C {devices/lab_pin.sym} 920 460 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 580 0 0 {name=M20 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 550 0 0 {name=l81 lab=q}
C {devices/lab_pin.sym} 920 610 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 880 580 0 0 {name=l83 lab=qb}
C {devices/lab_pin.sym} 920 580 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 460 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 430 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1120 490 0 0 {name=l86 lab=qb}
C {devices/lab_pin.sym} 1080 460 0 0 {name=l87 lab=q}
C {devices/lab_pin.sym} 1120 460 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 580 0 0 {name=M22 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 550 0 0 {name=l89 lab=qb}
C {devices/lab_pin.sym} 1120 610 0 0 {name=l90 lab=vss}
C {devices/lab_pin.sym} 1080 580 0 0 {name=l91 lab=q}
C {devices/lab_pin.sym} 1120 580 0 0 {name=l92 lab=vss}
C {devices/capa.sym} -900 700 0 0 {name=C1 m=1 value=5f}
C {devices/lab_pin.sym} -900 670 0 0 {name=l93 lab=inp}
C {devices/lab_pin.sym} -900 730 0 0 {name=l94 lab=vss}
C {devices/capa.sym} -780 700 0 0 {name=C2 m=1 value=5f}
C {devices/lab_pin.sym} -780 670 0 0 {name=l95 lab=inn}
C {devices/lab_pin.sym} -780 730 0 0 {name=l96 lab=vss}
C {devices/capa.sym} -660 700 0 0 {name=C3 m=1 value=5f}
C {devices/lab_pin.sym} -660 670 0 0 {name=l97 lab=clk}
C {devices/lab_pin.sym} -660 730 0 0 {name=l98 lab=vss}
C {devices/capa.sym} -540 700 0 0 {name=C4 m=1 value=5f}
C {devices/lab_pin.sym} -540 670 0 0 {name=l99 lab=q}
C {devices/lab_pin.sym} -540 730 0 0 {name=l100 lab=vss}
