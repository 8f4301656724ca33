v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ib diode: 10 uA} -560 280 0 0 0.2 0.2 {}
T {tail half: 5 uA} -260 280 0 0 0.2 0.2 {}
T {tail half: 5 uA} 140 280 0 0 0.2 0.2 {}
T {lvt input: current starts rising at v_int = 0.45 V} -260 -20 0 0 0.2 0.2 {}
T {lvt input, reference side} 140 -20 0 0 0.2 0.2 {}
T {degeneration: 1/(R + 2/gm) = 8 uA/V} -70 130 0 0 0.2 0.2 {}
T {lvt load diode: low drop keeps the input pair saturated to v_int = 1.3 V} -260 -270 0 0 0.2 0.2 {}
T {matching load} 140 -270 0 0 0.2 0.2 {}
T {output: W = 5.97 um, 1.49 x its 4 um diode at about its drain voltage: 6.46 uA and 9.16 uA/V at v_int = 0.9 V at tt, which set K_int} 440 -270 0 0 0.2 0.2 {}
T {wire estimates: 50 um to the integrator and bias cell, 25 um to the ring} -900 620 0 0 0.2 0.2 {}
T {R = 15 kOhm: 10 uA x 15 kOhm = 0.15 V puts the gate of M11 over the diode, so M10 gets vds = 0.25 V, clear of triode} -560 80 0 0 0.2 0.2 {}
T {output cascode: lvt 8/1 um, gate on pb; holds the drain of M8 0.45 V under vdd against vdd and ictl; 0.4 V to ictl at ss, -40 C, 1.71 V, 0.9 V (vdsat 0.10 V)} 440 -20 0 0 0.2 0.2 {}
T {pb diode: standard 4/1 um at 4.5 uA, Vsg = 1.17 V at tt, about 0.5 V over the lvt cascodes, which is the drain room of M8 and M13} 740 -270 0 0 0.2 0.2 {}
T {cascode of M10: lvt 8/1 um, keeps its drain still while pb follows vdd} 740 30 0 0 0.2 0.2 {}
T {vref current: one 4/1 um unit of the ib diode, 4.5 uA} 740 280 0 0 0.2 0.2 {}
T {vref source: copy of M12} 1040 -270 0 0 0.2 0.2 {}
T {cascode of M13: lvt 8/1 um, as M9} 1040 -20 0 0 0.2 0.2 {}
T {L = 185 um: vref = 4.5 uA x 185 kOhm = 0.84 V at tt, which gives 6.46 uA out at v_int = 0.9 V; a current into a resistor holds vref against vdd, where a vdd/2 divider would move the output by 0.5 x 9.2 = 4.6 uA per volt of vdd} 1040 230 0 0 0.2 0.2 {}
C {devices/iopin.sym} -900 -900 0 0 {name=p1 lab=v_int}
C {devices/iopin.sym} -900 -860 0 0 {name=p2 lab=ictl}
C {devices/iopin.sym} -900 -820 0 0 {name=p3 lab=ib}
C {devices/iopin.sym} -900 -780 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -900 -740 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -600 300 0 0 {name=M1 L=1 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 270 0 0 {name=l1 lab=nb}
C {devices/lab_pin.sym} -580 330 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -620 300 0 0 {name=l3 lab=nb}
C {devices/lab_pin.sym} -580 300 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 300 0 0 {name=M2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 270 0 0 {name=l5 lab=sa}
C {devices/lab_pin.sym} -280 330 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -320 300 0 0 {name=l7 lab=nb}
C {devices/lab_pin.sym} -280 300 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=M3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 270 0 0 {name=l9 lab=sb}
C {devices/lab_pin.sym} 120 330 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 80 300 0 0 {name=l11 lab=nb}
C {devices/lab_pin.sym} 120 300 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 0 0 0 {name=M4 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 -30 0 0 {name=l13 lab=da}
C {devices/lab_pin.sym} -280 30 0 0 {name=l14 lab=sa}
C {devices/lab_pin.sym} -320 0 0 0 {name=l15 lab=v_int}
C {devices/lab_pin.sym} -280 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=M5 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l17 lab=db}
C {devices/lab_pin.sym} 120 30 0 0 {name=l18 lab=sb}
C {devices/lab_pin.sym} 80 0 0 0 {name=l19 lab=vref}
C {devices/lab_pin.sym} 120 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -100 150 0 0 {name=R1 W=0.35 L=110 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -100 120 0 0 {name=l21 lab=sa}
C {devices/lab_pin.sym} -100 180 0 0 {name=l22 lab=sb}
C {devices/lab_pin.sym} -120 150 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -250 0 0 {name=M6 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 -280 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} -280 -220 0 0 {name=l25 lab=da}
C {devices/lab_pin.sym} -320 -250 0 0 {name=l26 lab=da}
C {devices/lab_pin.sym} -280 -250 0 0 {name=l27 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -250 0 0 {name=M7 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -280 0 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 120 -220 0 0 {name=l29 lab=db}
C {devices/lab_pin.sym} 80 -250 0 0 {name=l30 lab=db}
C {devices/lab_pin.sym} 120 -250 0 0 {name=l31 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -250 0 0 {name=M8 L=0.5 W=5.97 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -280 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 420 -220 0 0 {name=l33 lab=y}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l34 lab=da}
C {devices/lab_pin.sym} 420 -250 0 0 {name=l35 lab=vdd}
C {devices/capa.sym} -900 700 0 0 {name=Cw1 m=1 value=10f}
C {devices/lab_pin.sym} -900 670 0 0 {name=l42 lab=v_int}
C {devices/lab_pin.sym} -900 730 0 0 {name=l43 lab=vss}
C {devices/capa.sym} -800 700 0 0 {name=Cw2 m=1 value=5f}
C {devices/lab_pin.sym} -800 670 0 0 {name=l44 lab=ictl}
C {devices/lab_pin.sym} -800 730 0 0 {name=l45 lab=vss}
C {devices/capa.sym} -700 700 0 0 {name=Cw3 m=1 value=10f}
C {devices/lab_pin.sym} -700 670 0 0 {name=l46 lab=ib}
C {devices/lab_pin.sym} -700 730 0 0 {name=l47 lab=vss}

C {sky130_fd_pr/res_high_po.sym} -600 100 0 0 {name=R3 W=0.35 L=15 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -600 70 0 0 {name=l48 lab=ib}
C {devices/lab_pin.sym} -600 130 0 0 {name=l49 lab=nb}
C {devices/lab_pin.sym} -620 100 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M9 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l51 lab=y}
C {devices/lab_pin.sym} 420 30 0 0 {name=l52 lab=ictl}
C {devices/lab_pin.sym} 380 0 0 0 {name=l53 lab=pb}
C {devices/lab_pin.sym} 420 0 0 0 {name=l54 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 -250 0 0 {name=M12 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -280 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 720 -220 0 0 {name=l56 lab=pb}
C {devices/lab_pin.sym} 680 -250 0 0 {name=l57 lab=pb}
C {devices/lab_pin.sym} 720 -250 0 0 {name=l58 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 50 0 0 {name=M11 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 20 0 0 {name=l59 lab=pb}
C {devices/lab_pin.sym} 720 80 0 0 {name=l60 lab=n10}
C {devices/lab_pin.sym} 680 50 0 0 {name=l61 lab=ib}
C {devices/lab_pin.sym} 720 50 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=M10 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 0 {name=l63 lab=n10}
C {devices/lab_pin.sym} 720 330 0 0 {name=l64 lab=vss}
C {devices/lab_pin.sym} 680 300 0 0 {name=l65 lab=nb}
C {devices/lab_pin.sym} 720 300 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -250 0 0 {name=M13 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -280 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1020 -220 0 0 {name=l68 lab=y13}
C {devices/lab_pin.sym} 980 -250 0 0 {name=l69 lab=pb}
C {devices/lab_pin.sym} 1020 -250 0 0 {name=l70 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=M14 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l71 lab=y13}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l72 lab=vref}
C {devices/lab_pin.sym} 980 0 0 0 {name=l73 lab=pb}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l74 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1000 250 0 0 {name=R2 W=0.35 L=185 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 220 0 0 {name=l75 lab=vref}
C {devices/lab_pin.sym} 1000 280 0 0 {name=l76 lab=vss}
C {devices/lab_pin.sym} 980 250 0 0 {name=l77 lab=vss}
