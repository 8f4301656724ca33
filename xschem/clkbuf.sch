v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input p 3.5 um: about 7 fF on the ring phase, p/n as before so the threshold and duty cycle stay} -260 -220 0 0 0.2 0.2 {}
T {input n 1.5 um: its threshold mismatch against the slow ring edge sets the quadrature spread} -260 -80 0 0 0.2 0.2 {}
T {taper 1.1x} 140 -220 0 0 0.2 0.2 {}
T {n at 1/2.5-1/3 of p} 140 -80 0 0 0.2 0.2 {}
T {taper 2.5x} 540 -220 0 0 0.2 0.2 {}
T {n at 1/2.5-1/3 of p} 540 -80 0 0 0.2 0.2 {}
T {final: 80 ps edges into 90 fF at ss, p 3x n for even edges} 940 -220 0 0 0.2 0.2 {}
T {n at 1/2.5-1/3 of p} 940 -80 0 0 0.2 0.2 {}
T {wires: 5 fF from the ring, 20 fF for the clock net across the lane} -300 60 0 0 0.2 0.2 {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=in}
C {devices/opin.sym} -600 -360 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -600 -320 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -600 -280 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -300 -200 0 0 {name=M1 L=0.15 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -230 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -280 -170 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} -320 -200 0 0 {name=l3 lab=in}
C {devices/lab_pin.sym} -280 -200 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 -60 0 0 {name=M2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -90 0 0 {name=l5 lab=a}
C {devices/lab_pin.sym} -280 -30 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -320 -60 0 0 {name=l7 lab=in}
C {devices/lab_pin.sym} -280 -60 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -230 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 120 -170 0 0 {name=l10 lab=b}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l11 lab=a}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 -60 0 0 {name=M4 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -90 0 0 {name=l13 lab=b}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 80 -60 0 0 {name=l15 lab=a}
C {devices/lab_pin.sym} 120 -60 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=M5 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -230 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 520 -170 0 0 {name=l18 lab=c}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l19 lab=b}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 -60 0 0 {name=M6 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -90 0 0 {name=l21 lab=c}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 480 -60 0 0 {name=l23 lab=b}
C {devices/lab_pin.sym} 520 -60 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=M7 L=0.15 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -230 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 920 -170 0 0 {name=l26 lab=out}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l27 lab=c}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -60 0 0 {name=M8 L=0.15 W=10 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -90 0 0 {name=l29 lab=out}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 880 -60 0 0 {name=l31 lab=c}
C {devices/lab_pin.sym} 920 -60 0 0 {name=l32 lab=vss}
C {devices/capa.sym} -300 160 0 0 {name=C1 m=1 value=5f}
C {devices/lab_pin.sym} -300 130 0 0 {name=l33 lab=in}
C {devices/lab_pin.sym} -300 190 0 0 {name=l34 lab=vss}
C {devices/capa.sym} -200 160 0 0 {name=C2 m=1 value=20f}
C {devices/lab_pin.sym} -200 130 0 0 {name=l35 lab=out}
C {devices/lab_pin.sym} -200 190 0 0 {name=l36 lab=vss}
