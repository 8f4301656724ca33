v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1200 -600 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -1200 -560 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -1200 -520 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -1200 -480 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -1200 -440 0 0 {name=p5 lab=ctle2}
C {devices/ipin.sym} -1200 -400 0 0 {name=p6 lab=ctle1}
C {devices/ipin.sym} -1200 -360 0 0 {name=p7 lab=ctle0}
C {devices/ipin.sym} -1200 -320 0 0 {name=p8 lab=vref_ir}
C {devices/ipin.sym} -1200 -280 0 0 {name=p9 lab=ib}
C {devices/iopin.sym} -1200 -240 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -1200 -200 0 0 {name=p11 lab=vss}
T {Every res_high_po in the loads, tails and replica is the same 375 ohm unit
(w 2.85 um, l 2.04 um), so the load drop is vref_ir x 2 (two units over one)
and moves with no process or temperature corner.} -900 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} -400 -800 0 0 {name=RL1
L=2.04
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -400 -830 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -400 -770 0 0 {name=l2 lab=lp}
C {devices/lab_pin.sym} -420 -800 0 0 {name=l3 lab=vss}
T {load: two units, 750 ohm, 0.45 V at 0.6 mA} -380 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} -400 -700 0 0 {name=RL2
L=2.04
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -400 -730 0 0 {name=l4 lab=lp}
C {devices/lab_pin.sym} -400 -670 0 0 {name=l5 lab=outn}
C {devices/lab_pin.sym} -420 -700 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} -100 -800 0 0 {name=RL3
L=2.04
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -100 -830 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} -100 -770 0 0 {name=l8 lab=ln}
C {devices/lab_pin.sym} -120 -800 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} -100 -700 0 0 {name=RL4
L=2.04
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -100 -730 0 0 {name=l10 lab=ln}
C {devices/lab_pin.sym} -100 -670 0 0 {name=l11 lab=outp}
C {devices/lab_pin.sym} -120 -700 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 -500 0 0 {name=M1 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -380 -530 0 0 {name=l13 lab=outn}
C {devices/lab_pin.sym} -380 -470 0 0 {name=l14 lab=sa}
C {devices/lab_pin.sym} -420 -500 0 0 {name=l15 lab=inp}
C {devices/lab_pin.sym} -380 -500 0 0 {name=l16 lab=vss}
T {pair: lvt, 40 um, gm 9 mS at 0.6 mA, keeps sa near 0.48 V above the tail} -360 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 -500 0 0 {name=M2 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 -530 0 0 {name=l17 lab=outp}
C {devices/lab_pin.sym} -80 -470 0 0 {name=l18 lab=sb}
C {devices/lab_pin.sym} -120 -500 0 0 {name=l19 lab=inn}
C {devices/lab_pin.sym} -80 -500 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 -300 0 0 {name=M3 L=0.5 W=128 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -330 0 0 {name=l21 lab=sa}
C {devices/lab_pin.sym} -380 -270 0 0 {name=l22 lab=ta}
C {devices/lab_pin.sym} -420 -300 0 0 {name=l23 lab=vg}
C {devices/lab_pin.sym} -380 -300 0 0 {name=l24 lab=vss}
T {tail: 0.6 mA, 128 um so that 0.24 V of Vds at ss still copies the replica} -360 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -300 0 0 {name=M4 L=0.5 W=128 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -330 0 0 {name=l25 lab=sb}
C {devices/lab_pin.sym} -80 -270 0 0 {name=l26 lab=tb}
C {devices/lab_pin.sym} -120 -300 0 0 {name=l27 lab=vg}
C {devices/lab_pin.sym} -80 -300 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} -380 -180 0 0 {name=RT1
L=2.04
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -380 -210 0 0 {name=l29 lab=ta}
C {devices/lab_pin.sym} -380 -150 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} -400 -180 0 0 {name=l31 lab=vss}
T {tail unit: vref_ir across it sets 0.6 mA} -360 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} -80 -180 0 0 {name=RT2
L=2.04
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -80 -210 0 0 {name=l32 lab=tb}
C {devices/lab_pin.sym} -80 -150 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} -100 -180 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -500 0 0 {name=M5 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -530 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 420 -470 0 0 {name=l36 lab=sr}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l37 lab=inp}
C {devices/lab_pin.sym} 420 -500 0 0 {name=l38 lab=vss}
T {replica pair halves: 1/16 of a pair side each, on both inputs so sr follows sa} 440 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -500 0 0 {name=M6 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -530 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 720 -470 0 0 {name=l40 lab=sr}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l41 lab=inn}
C {devices/lab_pin.sym} 720 -500 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=M7 L=0.5 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l43 lab=sr}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l44 lab=dr}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l45 lab=vg}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l46 lab=vss}
T {replica tail: 1/8 of a tail, 75 uA} 440 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 420 -150 0 0 {name=RR1
L=2.04
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 -180 0 0 {name=l47 lab=dr}
C {devices/lab_pin.sym} 420 -120 0 0 {name=l48 lab=rr1}
C {devices/lab_pin.sym} 400 -150 0 0 {name=l49 lab=vss}
T {replica: eight units in series, 1/8 of the tail current} 440 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 520 -150 0 0 {name=RR2
L=2.04
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 -180 0 0 {name=l50 lab=rr1}
C {devices/lab_pin.sym} 520 -120 0 0 {name=l51 lab=rr2}
C {devices/lab_pin.sym} 500 -150 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 620 -150 0 0 {name=RR3
L=2.04
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 620 -180 0 0 {name=l53 lab=rr2}
C {devices/lab_pin.sym} 620 -120 0 0 {name=l54 lab=rr3}
C {devices/lab_pin.sym} 600 -150 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 720 -150 0 0 {name=RR4
L=2.04
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 -180 0 0 {name=l56 lab=rr3}
C {devices/lab_pin.sym} 720 -120 0 0 {name=l57 lab=rr4}
C {devices/lab_pin.sym} 700 -150 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 820 -150 0 0 {name=RR5
L=2.04
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 820 -180 0 0 {name=l59 lab=rr4}
C {devices/lab_pin.sym} 820 -120 0 0 {name=l60 lab=rr5}
C {devices/lab_pin.sym} 800 -150 0 0 {name=l61 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 920 -150 0 0 {name=RR6
L=2.04
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 920 -180 0 0 {name=l62 lab=rr5}
C {devices/lab_pin.sym} 920 -120 0 0 {name=l63 lab=rr6}
C {devices/lab_pin.sym} 900 -150 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1020 -150 0 0 {name=RR7
L=2.04
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1020 -180 0 0 {name=l65 lab=rr6}
C {devices/lab_pin.sym} 1020 -120 0 0 {name=l66 lab=rr7}
C {devices/lab_pin.sym} 1000 -150 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1120 -150 0 0 {name=RR8
L=2.04
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1120 -180 0 0 {name=l68 lab=rr7}
C {devices/lab_pin.sym} 1120 -120 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 1100 -150 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -800 0 0 {name=M8 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -830 0 0 {name=l71 lab=ib}
C {devices/lab_pin.sym} 1420 -770 0 0 {name=l72 lab=vss}
C {devices/lab_pin.sym} 1380 -800 0 0 {name=l73 lab=ib}
C {devices/lab_pin.sym} 1420 -800 0 0 {name=l74 lab=vss}
T {ib input diode, 10 uA} 1440 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -800 0 0 {name=M9 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -830 0 0 {name=l75 lab=pb}
C {devices/lab_pin.sym} 1720 -770 0 0 {name=l76 lab=vss}
C {devices/lab_pin.sym} 1680 -800 0 0 {name=l77 lab=ib}
C {devices/lab_pin.sym} 1720 -800 0 0 {name=l78 lab=vss}
T {10 uA to the pfet bias diode} 1740 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -1100 0 0 {name=M10 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -1130 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1420 -1070 0 0 {name=l80 lab=pb}
C {devices/lab_pin.sym} 1380 -1100 0 0 {name=l81 lab=pb}
C {devices/lab_pin.sym} 1420 -1100 0 0 {name=l82 lab=vdd}
T {pfet bias diode} 1440 -1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -1100 0 0 {name=M11 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -1130 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1720 -1070 0 0 {name=l84 lab=ot}
C {devices/lab_pin.sym} 1680 -1100 0 0 {name=l85 lab=pb}
C {devices/lab_pin.sym} 1720 -1100 0 0 {name=l86 lab=vdd}
T {amplifier tail: 20 uA} 1740 -1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -950 0 0 {name=M12 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -980 0 0 {name=l87 lab=ot}
C {devices/lab_pin.sym} 1420 -920 0 0 {name=l88 lab=d1}
C {devices/lab_pin.sym} 1380 -950 0 0 {name=l89 lab=vref_ir}
C {devices/lab_pin.sym} 1420 -950 0 0 {name=l90 lab=vdd}
T {amplifier pair: regular pfet, so ot sits near 1.45 V and vg can reach 1.1 V} 1440 -990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -950 0 0 {name=M13 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -980 0 0 {name=l91 lab=ot}
C {devices/lab_pin.sym} 1720 -920 0 0 {name=l92 lab=vg}
C {devices/lab_pin.sym} 1680 -950 0 0 {name=l93 lab=dr}
C {devices/lab_pin.sym} 1720 -950 0 0 {name=l94 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -650 0 0 {name=M14 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -680 0 0 {name=l95 lab=d1}
C {devices/lab_pin.sym} 1420 -620 0 0 {name=l96 lab=vss}
C {devices/lab_pin.sym} 1380 -650 0 0 {name=l97 lab=d1}
C {devices/lab_pin.sym} 1420 -650 0 0 {name=l98 lab=vss}
T {mirror load, long for gain} 1440 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -650 0 0 {name=M15 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -680 0 0 {name=l99 lab=vg}
C {devices/lab_pin.sym} 1720 -620 0 0 {name=l100 lab=vss}
C {devices/lab_pin.sym} 1680 -650 0 0 {name=l101 lab=d1}
C {devices/lab_pin.sym} 1720 -650 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -650 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -680 0 0 {name=l103 lab=vg}
C {devices/lab_pin.sym} 2000 -620 0 0 {name=l104 lab=vss}
T {0.5 pF on vg: dominant pole of the replica loop} 2020 -690 0 0 0.2 0.2 {}
T {R_s = 2.0 k always, plus branches of 16.7 k, 8.3 k and 4.2 k, each in series with a
switch of about a tenth of that, switched in by the inverted code bits: about 1.1 k at
code 0, 2.0 k at code 7.
C_s = 150 fF plus 200, 400, 800 fF switched in by the code bits, 150 fF to 1.55 pF.
The range is centred on the channel: the best eye with both aggressors is at
code 3 at tt, 2 at ss and 4 to 5 at ff, so the middle of a passing range is near it.} -900 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -400 300 0 0 {name=RS0
L=3.10
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -400 270 0 0 {name=l105 lab=sa}
C {devices/lab_pin.sym} -400 330 0 0 {name=l106 lab=sb}
C {devices/lab_pin.sym} -420 300 0 0 {name=l107 lab=vss}
T {R_s floor, 2.0 k} -380 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -100 300 0 0 {name=RS1
L=34.27
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -100 270 0 0 {name=l108 lab=sa}
C {devices/lab_pin.sym} -100 330 0 0 {name=l109 lab=ys0}
C {devices/lab_pin.sym} -120 300 0 0 {name=l110 lab=vss}
T {bit 0 branch, 16.7 k} -80 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -120 450 0 0 {name=MS0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -100 420 0 0 {name=l111 lab=ys0}
C {devices/lab_pin.sym} -100 480 0 0 {name=l112 lab=sb}
C {devices/lab_pin.sym} -140 450 0 0 {name=l113 lab=cb0}
C {devices/lab_pin.sym} -100 450 0 0 {name=l114 lab=vss}
T {switch: about a tenth of its branch} -80 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 300 0 0 {name=RS2
L=16.57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 270 0 0 {name=l115 lab=sa}
C {devices/lab_pin.sym} 200 330 0 0 {name=l116 lab=ys1}
C {devices/lab_pin.sym} 180 300 0 0 {name=l117 lab=vss}
T {bit 1 branch, 8.3 k} 220 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 450 0 0 {name=MS1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 420 0 0 {name=l118 lab=ys1}
C {devices/lab_pin.sym} 200 480 0 0 {name=l119 lab=sb}
C {devices/lab_pin.sym} 160 450 0 0 {name=l120 lab=cb1}
C {devices/lab_pin.sym} 200 450 0 0 {name=l121 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 300 0 0 {name=RS3
L=7.72
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 270 0 0 {name=l122 lab=sa}
C {devices/lab_pin.sym} 500 330 0 0 {name=l123 lab=ys2}
C {devices/lab_pin.sym} 480 300 0 0 {name=l124 lab=vss}
T {bit 2 branch, 4.2 k} 520 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 450 0 0 {name=MS2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 420 0 0 {name=l125 lab=ys2}
C {devices/lab_pin.sym} 500 480 0 0 {name=l126 lab=sb}
C {devices/lab_pin.sym} 460 450 0 0 {name=l127 lab=cb2}
C {devices/lab_pin.sym} 500 450 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=MI0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 920 330 0 0 {name=l130 lab=cb0}
C {devices/lab_pin.sym} 880 300 0 0 {name=l131 lab=ctle0}
C {devices/lab_pin.sym} 920 300 0 0 {name=l132 lab=vdd}
T {code inverter, minimum size} 940 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MI1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 0 {name=l133 lab=cb0}
C {devices/lab_pin.sym} 920 430 0 0 {name=l134 lab=vss}
C {devices/lab_pin.sym} 880 400 0 0 {name=l135 lab=ctle0}
C {devices/lab_pin.sym} 920 400 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MI2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l138 lab=cb1}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l139 lab=ctle1}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MI3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l141 lab=cb1}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l142 lab=vss}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l143 lab=ctle1}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=MI4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l146 lab=cb2}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l147 lab=ctle2}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MI5 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l149 lab=cb2}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l150 lab=vss}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l151 lab=ctle2}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 650 0 0 {name=CS0 model=cap_mim_m3_1 W=8.52 L=8.52 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 620 0 0 {name=l153 lab=sa}
C {devices/lab_pin.sym} -400 680 0 0 {name=l154 lab=sb}
T {C_s floor, 150 fF} -380 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 650 0 0 {name=CS1 model=cap_mim_m3_1 W=9.84 L=9.84 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -100 620 0 0 {name=l155 lab=sa}
C {devices/lab_pin.sym} -100 680 0 0 {name=l156 lab=xs0}
T {bit 0: 1 x 200 fF, sides alternate to balance parasitics} -80 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -120 800 0 0 {name=MC0 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -100 770 0 0 {name=l157 lab=xs0}
C {devices/lab_pin.sym} -100 830 0 0 {name=l158 lab=sb}
C {devices/lab_pin.sym} -140 800 0 0 {name=l159 lab=ctle0}
C {devices/lab_pin.sym} -100 800 0 0 {name=l160 lab=vss}
T {switch: 8 um for each 200 fF, about 0.17 k on, RC near 40 ps} -80 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 650 0 0 {name=CS2 model=cap_mim_m3_1 W=9.84 L=9.84 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 200 620 0 0 {name=l161 lab=sb}
C {devices/lab_pin.sym} 200 680 0 0 {name=l162 lab=xs1}
T {bit 1: 2 x 200 fF, sides alternate to balance parasitics} 220 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 800 0 0 {name=MC1 L=0.15 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 770 0 0 {name=l163 lab=xs1}
C {devices/lab_pin.sym} 200 830 0 0 {name=l164 lab=sa}
C {devices/lab_pin.sym} 160 800 0 0 {name=l165 lab=ctle1}
C {devices/lab_pin.sym} 200 800 0 0 {name=l166 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 650 0 0 {name=CS3 model=cap_mim_m3_1 W=9.84 L=9.84 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 500 620 0 0 {name=l167 lab=sa}
C {devices/lab_pin.sym} 500 680 0 0 {name=l168 lab=xs2}
T {bit 2: 4 x 200 fF, sides alternate to balance parasitics} 520 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 800 0 0 {name=MC2 L=0.15 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 770 0 0 {name=l169 lab=xs2}
C {devices/lab_pin.sym} 500 830 0 0 {name=l170 lab=sb}
C {devices/lab_pin.sym} 460 800 0 0 {name=l171 lab=ctle2}
C {devices/lab_pin.sym} 500 800 0 0 {name=l172 lab=vss}
T {wire estimates: outputs 50 um to four slicers, inputs 50 um, codes and bias 25 um} 900 600 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 800 0 0 {name=CW1 m=1 value=10f}
C {devices/lab_pin.sym} 900 770 0 0 {name=l173 lab=outp}
C {devices/lab_pin.sym} 900 830 0 0 {name=l174 lab=vss}
C {devices/capa.sym} 1000 800 0 0 {name=CW2 m=1 value=10f}
C {devices/lab_pin.sym} 1000 770 0 0 {name=l175 lab=outn}
C {devices/lab_pin.sym} 1000 830 0 0 {name=l176 lab=vss}
C {devices/capa.sym} 1100 800 0 0 {name=CW3 m=1 value=10f}
C {devices/lab_pin.sym} 1100 770 0 0 {name=l177 lab=inp}
C {devices/lab_pin.sym} 1100 830 0 0 {name=l178 lab=vss}
C {devices/capa.sym} 1200 800 0 0 {name=CW4 m=1 value=10f}
C {devices/lab_pin.sym} 1200 770 0 0 {name=l179 lab=inn}
C {devices/lab_pin.sym} 1200 830 0 0 {name=l180 lab=vss}
C {devices/capa.sym} 1300 800 0 0 {name=CW5 m=1 value=5f}
C {devices/lab_pin.sym} 1300 770 0 0 {name=l181 lab=ctle2}
C {devices/lab_pin.sym} 1300 830 0 0 {name=l182 lab=vss}
C {devices/capa.sym} 1400 800 0 0 {name=CW6 m=1 value=5f}
C {devices/lab_pin.sym} 1400 770 0 0 {name=l183 lab=ctle1}
C {devices/lab_pin.sym} 1400 830 0 0 {name=l184 lab=vss}
C {devices/capa.sym} 1500 800 0 0 {name=CW7 m=1 value=5f}
C {devices/lab_pin.sym} 1500 770 0 0 {name=l185 lab=ctle0}
C {devices/lab_pin.sym} 1500 830 0 0 {name=l186 lab=vss}
C {devices/capa.sym} 1600 800 0 0 {name=CW8 m=1 value=5f}
C {devices/lab_pin.sym} 1600 770 0 0 {name=l187 lab=vref_ir}
C {devices/lab_pin.sym} 1600 830 0 0 {name=l188 lab=vss}
C {devices/capa.sym} 1700 800 0 0 {name=CW9 m=1 value=5f}
C {devices/lab_pin.sym} 1700 770 0 0 {name=l189 lab=ib}
C {devices/lab_pin.sym} 1700 830 0 0 {name=l190 lab=vss}
