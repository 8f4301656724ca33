v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {4 pF integrator: 4 x 22.4 um squares at 2 fF/um2} 140 -40 0 0 0.2 0.2 {}
T {preset gate: 1 um / 2 um settle 4 pF in under 10 ns} -300 -200 0 0 0.2 0.2 {}
T {hold inverter: minimum size} -300 120 0 0 0.2 0.2 {}
T {wire estimates, 10 um of metal 2 each} 300 160 0 0 0.2 0.2 {}
C {devices/ipin.sym} -500 -300 0 0 {name=p1 lab=int_hold}
C {devices/iopin.sym} -500 -260 0 0 {name=p2 lab=vref_mid}
C {devices/iopin.sym} -500 -220 0 0 {name=p3 lab=v_int}
C {devices/iopin.sym} -500 -180 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -500 -140 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=C1 model=cap_mim_m3_1 W=22.4 L=22.4 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l1 lab=v_int}
C {devices/lab_pin.sym} 100 30 0 0 {name=l2 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 -120 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -150 0 0 {name=l3 lab=v_int}
C {devices/lab_pin.sym} -220 -120 0 0 {name=l4 lab=int_hold}
C {devices/lab_pin.sym} -180 -90 0 0 {name=l5 lab=vref_mid}
C {devices/lab_pin.sym} -180 -120 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 -260 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -230 0 0 {name=l7 lab=v_int}
C {devices/lab_pin.sym} -220 -260 0 0 {name=l8 lab=hold_b}
C {devices/lab_pin.sym} -180 -290 0 0 {name=l9 lab=vref_mid}
C {devices/lab_pin.sym} -180 -260 0 0 {name=l10 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -200 40 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 10 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} -220 40 0 0 {name=l12 lab=int_hold}
C {devices/lab_pin.sym} -180 70 0 0 {name=l13 lab=hold_b}
C {devices/lab_pin.sym} -180 40 0 0 {name=l14 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 160 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 130 0 0 {name=l15 lab=hold_b}
C {devices/lab_pin.sym} -220 160 0 0 {name=l16 lab=int_hold}
C {devices/lab_pin.sym} -180 190 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} -180 160 0 0 {name=l18 lab=vss}
C {devices/capa.sym} 300 240 0 0 {name=C2 m=1 value=2f}
C {devices/lab_pin.sym} 300 210 0 0 {name=l19 lab=v_int}
C {devices/lab_pin.sym} 300 270 0 0 {name=l20 lab=vss}
C {devices/capa.sym} 400 240 0 0 {name=C3 m=1 value=2f}
C {devices/lab_pin.sym} 400 210 0 0 {name=l21 lab=vref_mid}
C {devices/lab_pin.sym} 400 270 0 0 {name=l22 lab=vss}
C {devices/capa.sym} 500 240 0 0 {name=C4 m=1 value=2f}
C {devices/lab_pin.sym} 500 210 0 0 {name=l23 lab=int_hold}
C {devices/lab_pin.sym} 500 270 0 0 {name=l24 lab=vss}
