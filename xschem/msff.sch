v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {master, open while clk is low} -200 -120 0 0 0.2 0.2 {}
T {slave, open while clk is high} 200 -120 0 0 0.2 0.2 {}
T {pin wires, 10 um each} -200 160 0 0 0.2 0.2 {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -600 -360 0 0 {name=p2 lab=clk}
C {devices/ipin.sym} -600 -320 0 0 {name=p3 lab=clkb}
C {devices/ipin.sym} -600 -280 0 0 {name=p4 lab=rst_n}
C {devices/opin.sym} -600 -240 0 0 {name=p5 lab=q}
C {devices/opin.sym} -600 -200 0 0 {name=p6 lab=qb}
C {devices/iopin.sym} -600 -160 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -600 -120 0 0 {name=p8 lab=vss}
C {latch.sym} -100 -60 0 0 {name=x1}
C {devices/lab_pin.sym} -140 -60 0 0 {name=l1 lab=d}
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
C {devices/lab_pin.sym} 260 -20 0 0 {name=l13 lab=q}
C {devices/lab_pin.sym} 260 -10 0 0 {name=l14 lab=qb}
C {devices/lab_pin.sym} 260 0 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 260 10 0 0 {name=l16 lab=vss}
C {devices/capa.sym} -200 260 0 0 {name=C1 m=1 value=2f}
C {devices/lab_pin.sym} -200 230 0 0 {name=l17 lab=d}
C {devices/lab_pin.sym} -200 290 0 0 {name=l18 lab=vss}
C {devices/capa.sym} -100 260 0 0 {name=C2 m=1 value=2f}
C {devices/lab_pin.sym} -100 230 0 0 {name=l19 lab=clk}
C {devices/lab_pin.sym} -100 290 0 0 {name=l20 lab=vss}
C {devices/capa.sym} 0 260 0 0 {name=C3 m=1 value=2f}
C {devices/lab_pin.sym} 0 230 0 0 {name=l21 lab=clkb}
C {devices/lab_pin.sym} 0 290 0 0 {name=l22 lab=vss}
C {devices/capa.sym} 100 260 0 0 {name=C4 m=1 value=2f}
C {devices/lab_pin.sym} 100 230 0 0 {name=l23 lab=rst_n}
C {devices/lab_pin.sym} 100 290 0 0 {name=l24 lab=vss}
C {devices/capa.sym} 200 260 0 0 {name=C5 m=1 value=2f}
C {devices/lab_pin.sym} 200 230 0 0 {name=l25 lab=q}
C {devices/lab_pin.sym} 200 290 0 0 {name=l26 lab=vss}
C {devices/capa.sym} 300 260 0 0 {name=C6 m=1 value=2f}
C {devices/lab_pin.sym} 300 230 0 0 {name=l27 lab=qb}
C {devices/lab_pin.sym} 300 290 0 0 {name=l28 lab=vss}
