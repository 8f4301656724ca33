v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ib diode: 10 uA, long for matching; its cascode M4 puts its drain where M5 puts the copy's} -560 -320 0 0 0.2 0.2 {}
T {n copy: 4 units at W = 4.03 um, 20 uA into the p reference; 0.75 % over the diode's width sets code 32 to 203.5 uA at tt} -560 -120 0 0 0.2 0.2 {}
T {p reference: 50 units of 1/1 um at 20 uA, 0.4 uA a unit; 20 rather than 10 uA doubles the gm that settles pref after a code step; 50 rather than 52 follows the wider ictl diode in the ring} -560 -520 0 0 0.2 0.2 {}
T {bit 0: 2 units of 1/1.05 um, 0.75 uA; 6 % under the base unit keeps the extracted ring's step under 0.28 % at ff (a narrower unit bins to the same current there)} -260 -520 0 0 0.2 0.2 {}
T {switch: p, its source sits about 0.3 V under vdd; its drop moves with vdd, so it is kept under 40 mV} -260 -270 0 0 0.2 0.2 {}
T {bit inverter} -260 -20 0 0 0.2 0.2 {}
T {bit 1: 4 units, 1.5 uA} 40 -520 0 0 0.2 0.2 {}
T {bit 2: 8 units, 3.0 uA} 340 -520 0 0 0.2 0.2 {}
T {bit 3: 16 units, 6.0 uA} 640 -520 0 0 0.2 0.2 {}
T {bit 4: 32 units, 12.0 uA; switch W = 4 um keeps its drop under 20 mV} 940 -520 0 0 0.2 0.2 {}
T {bit 5: 64 units, 24.0 uA; switch W = 8 um keeps its drop under 20 mV} 1240 -520 0 0 0.2 0.2 {}
T {base: 453 units, 181 uA: a small base makes the proportional path's fixed 4 uA a large share of ictl, and with the ring's 2.3 um ictl diode and 1.5 um pbias mirror the typical band is 6; same unit as the bits for matching; drain straight on x, since a switch's drop would move 80 % of ictl with vdd} 1640 -520 0 0 0.2 0.2 {}
T {wire estimates: 25 um to the ring, 25 um to the logic, 50 um to the bias cell} -900 620 0 0 0.2 0.2 {}
T {R = 35 kOhm: 10 uA x 35 kOhm = 0.35 V puts the n cascode gates over the mirror gates, so M1 and M2 get vds = 0.3 V, clear of triode at every corner} 2240 -20 0 0 0.2 0.2 {}
T {n cascode of the diode: 2 x 8/1 um, the unit of M5, so M1 sees M2's drain voltage} 2240 180 0 0 0.2 0.2 {}
T {n cascode of the copy: 4 x 8/1 um at 20 uA, M4's density; holds M2's drain while pref follows vdd} 2540 180 0 0 0.2 0.2 {}
T {p reference cascode: lvt 2 x 12/1 um, gate on pref; sets xr 0.3 V under vdd at the output cascode's 10 uA a unit} 2240 -270 0 0 0.2 0.2 {}
T {output cascode: lvt 22 x 12/1 um, 22 units for the 220 uA of mid-code ictl at M6's density, so x sits at xr; holds every unit's drain against vdd and ictl; 0.5 V from x to ictl at ss, -40 C, 1.71 V, 0.9 V (vdsat 0.12 V); W = 12 um: at 8 um the units keep only 0.21 V at ss, 110 C, near triode} 1940 -270 0 0 0.2 0.2 {}
C {devices/iopin.sym} -900 -900 0 0 {name=p1 lab=ictl}
C {devices/ipin.sym} -900 -860 0 0 {name=p2 lab=dac5}
C {devices/ipin.sym} -900 -820 0 0 {name=p3 lab=dac4}
C {devices/ipin.sym} -900 -780 0 0 {name=p4 lab=dac3}
C {devices/ipin.sym} -900 -740 0 0 {name=p5 lab=dac2}
C {devices/ipin.sym} -900 -700 0 0 {name=p6 lab=dac1}
C {devices/ipin.sym} -900 -660 0 0 {name=p7 lab=dac0}
C {devices/iopin.sym} -900 -620 0 0 {name=p8 lab=ib}
C {devices/iopin.sym} -900 -580 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -900 -540 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -600 -300 0 0 {name=M1 L=1 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -330 0 0 {name=l1 lab=n1}
C {devices/lab_pin.sym} -580 -270 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -620 -300 0 0 {name=l3 lab=nbot}
C {devices/lab_pin.sym} -580 -300 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -600 -100 0 0 {name=M2 L=1 W=4.03 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -130 0 0 {name=l5 lab=n2}
C {devices/lab_pin.sym} -580 -70 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -620 -100 0 0 {name=l7 lab=nbot}
C {devices/lab_pin.sym} -580 -100 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -600 -500 0 0 {name=M3 L=1 W=1 nf=1 mult=50 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -530 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -580 -470 0 0 {name=l10 lab=xr}
C {devices/lab_pin.sym} -620 -500 0 0 {name=l11 lab=pref}
C {devices/lab_pin.sym} -580 -500 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -300 -500 0 0 {name=M10 L=1.05 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -530 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -280 -470 0 0 {name=l14 lab=d0}
C {devices/lab_pin.sym} -320 -500 0 0 {name=l15 lab=pref}
C {devices/lab_pin.sym} -280 -500 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -300 -250 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -280 0 0 {name=l17 lab=d0}
C {devices/lab_pin.sym} -280 -220 0 0 {name=l18 lab=x}
C {devices/lab_pin.sym} -320 -250 0 0 {name=l19 lab=b0}
C {devices/lab_pin.sym} -280 -250 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -300 0 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -30 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} -280 30 0 0 {name=l22 lab=b0}
C {devices/lab_pin.sym} -320 0 0 0 {name=l23 lab=dac0}
C {devices/lab_pin.sym} -280 0 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 200 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 170 0 0 {name=l25 lab=b0}
C {devices/lab_pin.sym} -280 230 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} -320 200 0 0 {name=l27 lab=dac0}
C {devices/lab_pin.sym} -280 200 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=M14 L=1.05 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 20 -470 0 0 {name=l30 lab=d1}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l31 lab=pref}
C {devices/lab_pin.sym} 20 -500 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -280 0 0 {name=l33 lab=d1}
C {devices/lab_pin.sym} 20 -220 0 0 {name=l34 lab=x}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l35 lab=b1}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l38 lab=b1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l39 lab=dac1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l41 lab=b1}
C {devices/lab_pin.sym} 20 230 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=l43 lab=dac1}
C {devices/lab_pin.sym} 20 200 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -500 0 0 {name=M18 L=1.05 W=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -530 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 320 -470 0 0 {name=l46 lab=d2}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l47 lab=pref}
C {devices/lab_pin.sym} 320 -500 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -250 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -280 0 0 {name=l49 lab=d2}
C {devices/lab_pin.sym} 320 -220 0 0 {name=l50 lab=x}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l51 lab=b2}
C {devices/lab_pin.sym} 320 -250 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 320 30 0 0 {name=l54 lab=b2}
C {devices/lab_pin.sym} 280 0 0 0 {name=l55 lab=dac2}
C {devices/lab_pin.sym} 320 0 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l57 lab=b2}
C {devices/lab_pin.sym} 320 230 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 280 200 0 0 {name=l59 lab=dac2}
C {devices/lab_pin.sym} 320 200 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -500 0 0 {name=M22 L=1.05 W=1 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -530 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 620 -470 0 0 {name=l62 lab=d3}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l63 lab=pref}
C {devices/lab_pin.sym} 620 -500 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -250 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -280 0 0 {name=l65 lab=d3}
C {devices/lab_pin.sym} 620 -220 0 0 {name=l66 lab=x}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l67 lab=b3}
C {devices/lab_pin.sym} 620 -250 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 620 30 0 0 {name=l70 lab=b3}
C {devices/lab_pin.sym} 580 0 0 0 {name=l71 lab=dac3}
C {devices/lab_pin.sym} 620 0 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l73 lab=b3}
C {devices/lab_pin.sym} 620 230 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 580 200 0 0 {name=l75 lab=dac3}
C {devices/lab_pin.sym} 620 200 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -500 0 0 {name=M26 L=1.05 W=1 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -530 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 920 -470 0 0 {name=l78 lab=d4}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l79 lab=pref}
C {devices/lab_pin.sym} 920 -500 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 -250 0 0 {name=M27 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -280 0 0 {name=l81 lab=d4}
C {devices/lab_pin.sym} 920 -220 0 0 {name=l82 lab=x}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l83 lab=b4}
C {devices/lab_pin.sym} 920 -250 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M28 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 920 30 0 0 {name=l86 lab=b4}
C {devices/lab_pin.sym} 880 0 0 0 {name=l87 lab=dac4}
C {devices/lab_pin.sym} 920 0 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 0 {name=l89 lab=b4}
C {devices/lab_pin.sym} 920 230 0 0 {name=l90 lab=vss}
C {devices/lab_pin.sym} 880 200 0 0 {name=l91 lab=dac4}
C {devices/lab_pin.sym} 920 200 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -500 0 0 {name=M30 L=1.05 W=1 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -530 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1220 -470 0 0 {name=l94 lab=d5}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=l95 lab=pref}
C {devices/lab_pin.sym} 1220 -500 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -250 0 0 {name=M31 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -280 0 0 {name=l97 lab=d5}
C {devices/lab_pin.sym} 1220 -220 0 0 {name=l98 lab=x}
C {devices/lab_pin.sym} 1180 -250 0 0 {name=l99 lab=b5}
C {devices/lab_pin.sym} 1220 -250 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M32 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l102 lab=b5}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l103 lab=dac5}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l105 lab=b5}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l106 lab=vss}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l107 lab=dac5}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -500 0 0 {name=M40 L=1 W=1 nf=1 mult=453 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -530 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 1620 -470 0 0 {name=l110 lab=x}
C {devices/lab_pin.sym} 1580 -500 0 0 {name=l111 lab=pref}
C {devices/lab_pin.sym} 1620 -500 0 0 {name=l112 lab=vdd}
C {devices/capa.sym} -900 700 0 0 {name=Cw1 m=1 value=5f}
C {devices/lab_pin.sym} -900 670 0 0 {name=l117 lab=ictl}
C {devices/lab_pin.sym} -900 730 0 0 {name=l118 lab=vss}
C {devices/capa.sym} -800 700 0 0 {name=Cw2 m=1 value=5f}
C {devices/lab_pin.sym} -800 670 0 0 {name=l119 lab=dac5}
C {devices/lab_pin.sym} -800 730 0 0 {name=l120 lab=vss}
C {devices/capa.sym} -700 700 0 0 {name=Cw3 m=1 value=5f}
C {devices/lab_pin.sym} -700 670 0 0 {name=l121 lab=dac4}
C {devices/lab_pin.sym} -700 730 0 0 {name=l122 lab=vss}
C {devices/capa.sym} -600 700 0 0 {name=Cw4 m=1 value=5f}
C {devices/lab_pin.sym} -600 670 0 0 {name=l123 lab=dac3}
C {devices/lab_pin.sym} -600 730 0 0 {name=l124 lab=vss}
C {devices/capa.sym} -500 700 0 0 {name=Cw5 m=1 value=5f}
C {devices/lab_pin.sym} -500 670 0 0 {name=l125 lab=dac2}
C {devices/lab_pin.sym} -500 730 0 0 {name=l126 lab=vss}
C {devices/capa.sym} -400 700 0 0 {name=Cw6 m=1 value=5f}
C {devices/lab_pin.sym} -400 670 0 0 {name=l127 lab=dac1}
C {devices/lab_pin.sym} -400 730 0 0 {name=l128 lab=vss}
C {devices/capa.sym} -300 700 0 0 {name=Cw7 m=1 value=5f}
C {devices/lab_pin.sym} -300 670 0 0 {name=l129 lab=dac0}
C {devices/lab_pin.sym} -300 730 0 0 {name=l130 lab=vss}
C {devices/capa.sym} -200 700 0 0 {name=Cw8 m=1 value=10f}
C {devices/lab_pin.sym} -200 670 0 0 {name=l131 lab=ib}
C {devices/lab_pin.sym} -200 730 0 0 {name=l132 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 2200 0 0 0 {name=RN W=0.35 L=35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 -30 0 0 {name=l133 lab=ib}
C {devices/lab_pin.sym} 2200 30 0 0 {name=l134 lab=nbot}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l135 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=M4 L=1 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 170 0 0 {name=l136 lab=nbot}
C {devices/lab_pin.sym} 2220 230 0 0 {name=l137 lab=n1}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l138 lab=ib}
C {devices/lab_pin.sym} 2220 200 0 0 {name=l139 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 200 0 0 {name=M5 L=1 W=8 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 170 0 0 {name=l140 lab=pref}
C {devices/lab_pin.sym} 2520 230 0 0 {name=l141 lab=n2}
C {devices/lab_pin.sym} 2480 200 0 0 {name=l142 lab=ib}
C {devices/lab_pin.sym} 2520 200 0 0 {name=l143 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -250 0 0 {name=M6 L=1 W=12 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 -280 0 0 {name=l144 lab=xr}
C {devices/lab_pin.sym} 2220 -220 0 0 {name=l145 lab=pref}
C {devices/lab_pin.sym} 2180 -250 0 0 {name=l146 lab=pref}
C {devices/lab_pin.sym} 2220 -250 0 0 {name=l147 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -250 0 0 {name=M42 L=1 W=12 nf=1 mult=22 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 -280 0 0 {name=l148 lab=x}
C {devices/lab_pin.sym} 1920 -220 0 0 {name=l149 lab=ictl}
C {devices/lab_pin.sym} 1880 -250 0 0 {name=l150 lab=pref}
C {devices/lab_pin.sym} 1920 -250 0 0 {name=l151 lab=vdd}
