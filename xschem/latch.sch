v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input gate} -300 -460 0 0 0.2 0.2 {}
T {minimum: node x is a few fF} -260 -360 0 0 0.2 0.2 {}
T {minimum: helps the n gate pass a high} -260 -220 0 0 0.2 0.2 {}
T {reset NAND} 100 -460 0 0 0.2 0.2 {}
T {2x n for even edges} 140 -360 0 0 0.2 0.2 {}
T {pull-up held on in reset} 140 -220 0 0 0.2 0.2 {}
T {stacked pair at 2x minimum} 140 -80 0 0 0.2 0.2 {}
T {stacked pair at 2x minimum} 140 60 0 0 0.2 0.2 {}
T {output inverter} 500 -460 0 0 0.2 0.2 {}
T {drives the next latch and 2 fF of pin} 540 -360 0 0 0.2 0.2 {}
T {minimum} 540 -220 0 0 0.2 0.2 {}
T {clocked keeper} 900 -460 0 0 0.2 0.2 {}
T {minimum: holds x only while clk is low} 940 -360 0 0 0.2 0.2 {}
T {minimum: off while the input gate is on} 940 -220 0 0 0.2 0.2 {}
T {minimum: off while the input gate is on} 940 -80 0 0 0.2 0.2 {}
T {minimum} 940 60 0 0 0.2 0.2 {}
T {pin wires, 10 um each} -300 200 0 0 0.2 0.2 {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -600 -360 0 0 {name=p2 lab=clk}
C {devices/ipin.sym} -600 -320 0 0 {name=p3 lab=clkb}
C {devices/ipin.sym} -600 -280 0 0 {name=p4 lab=rst_n}
C {devices/opin.sym} -600 -240 0 0 {name=p5 lab=q}
C {devices/opin.sym} -600 -200 0 0 {name=p6 lab=qb}
C {devices/iopin.sym} -600 -160 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -600 -120 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 -340 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -370 0 0 {name=l1 lab=d}
C {devices/lab_pin.sym} -280 -310 0 0 {name=l2 lab=x}
C {devices/lab_pin.sym} -320 -340 0 0 {name=l3 lab=clk}
C {devices/lab_pin.sym} -280 -340 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -300 -200 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -230 0 0 {name=l5 lab=x}
C {devices/lab_pin.sym} -280 -170 0 0 {name=l6 lab=d}
C {devices/lab_pin.sym} -320 -200 0 0 {name=l7 lab=clkb}
C {devices/lab_pin.sym} -280 -200 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 -340 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -370 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 120 -310 0 0 {name=l10 lab=qb}
C {devices/lab_pin.sym} 80 -340 0 0 {name=l11 lab=x}
C {devices/lab_pin.sym} 120 -340 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -230 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 120 -170 0 0 {name=l14 lab=qb}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l15 lab=rst_n}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 -60 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -90 0 0 {name=l17 lab=qb}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l18 lab=mid}
C {devices/lab_pin.sym} 80 -60 0 0 {name=l19 lab=x}
C {devices/lab_pin.sym} 120 -60 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 80 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 50 0 0 {name=l21 lab=mid}
C {devices/lab_pin.sym} 120 110 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 80 80 0 0 {name=l23 lab=rst_n}
C {devices/lab_pin.sym} 120 80 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -340 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -370 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 520 -310 0 0 {name=l26 lab=q}
C {devices/lab_pin.sym} 480 -340 0 0 {name=l27 lab=qb}
C {devices/lab_pin.sym} 520 -340 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -230 0 0 {name=l29 lab=q}
C {devices/lab_pin.sym} 520 -170 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l31 lab=qb}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -340 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -370 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 920 -310 0 0 {name=l34 lab=kp}
C {devices/lab_pin.sym} 880 -340 0 0 {name=l35 lab=qb}
C {devices/lab_pin.sym} 920 -340 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -230 0 0 {name=l37 lab=kp}
C {devices/lab_pin.sym} 920 -170 0 0 {name=l38 lab=x}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l39 lab=clk}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -60 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -90 0 0 {name=l41 lab=x}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l42 lab=kn}
C {devices/lab_pin.sym} 880 -60 0 0 {name=l43 lab=clkb}
C {devices/lab_pin.sym} 920 -60 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 80 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 50 0 0 {name=l45 lab=kn}
C {devices/lab_pin.sym} 920 110 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 880 80 0 0 {name=l47 lab=qb}
C {devices/lab_pin.sym} 920 80 0 0 {name=l48 lab=vss}
C {devices/capa.sym} -300 300 0 0 {name=C1 m=1 value=2f}
C {devices/lab_pin.sym} -300 270 0 0 {name=l49 lab=d}
C {devices/lab_pin.sym} -300 330 0 0 {name=l50 lab=vss}
C {devices/capa.sym} -200 300 0 0 {name=C2 m=1 value=2f}
C {devices/lab_pin.sym} -200 270 0 0 {name=l51 lab=clk}
C {devices/lab_pin.sym} -200 330 0 0 {name=l52 lab=vss}
C {devices/capa.sym} -100 300 0 0 {name=C3 m=1 value=2f}
C {devices/lab_pin.sym} -100 270 0 0 {name=l53 lab=clkb}
C {devices/lab_pin.sym} -100 330 0 0 {name=l54 lab=vss}
C {devices/capa.sym} 0 300 0 0 {name=C4 m=1 value=2f}
C {devices/lab_pin.sym} 0 270 0 0 {name=l55 lab=rst_n}
C {devices/lab_pin.sym} 0 330 0 0 {name=l56 lab=vss}
C {devices/capa.sym} 100 300 0 0 {name=C5 m=1 value=2f}
C {devices/lab_pin.sym} 100 270 0 0 {name=l57 lab=q}
C {devices/lab_pin.sym} 100 330 0 0 {name=l58 lab=vss}
C {devices/capa.sym} 200 300 0 0 {name=C6 m=1 value=2f}
C {devices/lab_pin.sym} 200 270 0 0 {name=l59 lab=qb}
C {devices/lab_pin.sym} 200 330 0 0 {name=l60 lab=vss}
