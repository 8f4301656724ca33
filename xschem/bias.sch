v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1200 -600 0 0 {name=p1 lab=ibias}
C {devices/opin.sym} -1200 -560 0 0 {name=p2 lab=ib_ctle}
C {devices/opin.sym} -1200 -520 0 0 {name=p3 lab=ib_dac}
C {devices/opin.sym} -1200 -480 0 0 {name=p4 lab=ib_vtoi}
C {devices/opin.sym} -1200 -440 0 0 {name=p5 lab=ib_cp}
C {devices/opin.sym} -1200 -400 0 0 {name=p6 lab=ib_spare}
C {devices/iopin.sym} -1200 -360 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -1200 -320 0 0 {name=p8 lab=vss}
T {All mirrors use one unit per side (nfet 4/4 um, pfet 16/4 um) so that width
effects cancel. Long channels hold each copy within 1 % from 0.5 to 1.2 V.} -900 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 0 0 0 {name=M1 L=4 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -30 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -380 30 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -420 0 0 0 {name=l3 lab=ibias}
C {devices/lab_pin.sym} -380 0 0 0 {name=l4 lab=vss}
T {input diode: two units for the 20 uA of ibias} -360 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 0 0 0 {name=M2 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l5 lab=pg}
C {devices/lab_pin.sym} -80 30 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -120 0 0 0 {name=l7 lab=ibias}
C {devices/lab_pin.sym} -80 0 0 0 {name=l8 lab=vss}
T {one unit: 10 uA into the pfet diode} -60 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -300 0 0 {name=M3 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -330 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -80 -270 0 0 {name=l10 lab=pg}
C {devices/lab_pin.sym} -120 -300 0 0 {name=l11 lab=pg}
C {devices/lab_pin.sym} -80 -300 0 0 {name=l12 lab=vdd}
T {pfet diode: its drain sits near the nfet input diode, so both mirrors see similar Vds} -60 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=M4 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l14 lab=ib_ctle}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l15 lab=pg}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l16 lab=vdd}
T {10 uA output, 0.3 V of overdrive leaves room at 1.2 V out} 240 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=M5 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -330 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 520 -270 0 0 {name=l18 lab=ib_dac}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l19 lab=pg}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=M6 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l22 lab=ib_vtoi}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l23 lab=pg}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=M7 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -330 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1120 -270 0 0 {name=l26 lab=ib_cp}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l27 lab=pg}
C {devices/lab_pin.sym} 1120 -300 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=M8 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -330 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1420 -270 0 0 {name=l30 lab=ib_spare}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l31 lab=pg}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l32 lab=vdd}
T {wire estimates: 50 um for ibias and each block bias line} 200 100 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 200 0 0 {name=CW1 m=1 value=10f}
C {devices/lab_pin.sym} 200 170 0 0 {name=l33 lab=ibias}
C {devices/lab_pin.sym} 200 230 0 0 {name=l34 lab=vss}
C {devices/capa.sym} 300 200 0 0 {name=CW2 m=1 value=10f}
C {devices/lab_pin.sym} 300 170 0 0 {name=l35 lab=ib_ctle}
C {devices/lab_pin.sym} 300 230 0 0 {name=l36 lab=vss}
C {devices/capa.sym} 400 200 0 0 {name=CW3 m=1 value=10f}
C {devices/lab_pin.sym} 400 170 0 0 {name=l37 lab=ib_dac}
C {devices/lab_pin.sym} 400 230 0 0 {name=l38 lab=vss}
C {devices/capa.sym} 500 200 0 0 {name=CW4 m=1 value=10f}
C {devices/lab_pin.sym} 500 170 0 0 {name=l39 lab=ib_vtoi}
C {devices/lab_pin.sym} 500 230 0 0 {name=l40 lab=vss}
C {devices/capa.sym} 600 200 0 0 {name=CW5 m=1 value=10f}
C {devices/lab_pin.sym} 600 170 0 0 {name=l41 lab=ib_cp}
C {devices/lab_pin.sym} 600 230 0 0 {name=l42 lab=vss}
C {devices/capa.sym} 700 200 0 0 {name=CW6 m=1 value=10f}
C {devices/lab_pin.sym} 700 170 0 0 {name=l43 lab=ib_spare}
C {devices/lab_pin.sym} 700 230 0 0 {name=l44 lab=vss}
