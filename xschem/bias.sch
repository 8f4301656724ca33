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
T {Every copy is cascoded and each cascode gate sits a resistor drop from its mirror gate, in the
diode branch itself, so no mirror drain follows vdd or the load: into the lane loads the outputs
move under 0.2 %/V from 1.71 to 1.89 V at every corner.} -900 -1000 0 0 0.2 0.2 {}
T {One unit a side: n 8/4 um with lvt 8/2 um cascodes, p lvt 64/4 um with lvt 64/2 um cascodes.} -900 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 300 0 0 {name=M1 L=4 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -980 270 0 0 {name=l1 lab=ninput}
C {devices/lab_pin.sym} -980 330 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -1020 300 0 0 {name=l3 lab=ngate}
C {devices/lab_pin.sym} -980 300 0 0 {name=l4 lab=vss}
T {input diode: 2 units for the 20 uA of ibias; W/L = 2 keeps vdsat at 0.14-0.23 V under
the 0.37-0.42 V that R1 leaves on its drain} -960 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1000 100 0 0 {name=M9 L=2 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -980 70 0 0 {name=l5 lab=ngate}
C {devices/lab_pin.sym} -980 130 0 0 {name=l6 lab=ninput}
C {devices/lab_pin.sym} -1020 100 0 0 {name=l7 lab=ibias}
C {devices/lab_pin.sym} -980 100 0 0 {name=l8 lab=vss}
T {input cascode: lvt 2 x 8/2 um; the low threshold needs 0.12 V less of R1 for the same
M1 drain, so ibias sits at 1.02-1.06 V and leaves 0.65 V for the source on vdd at 1.71 V} -960 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -1400 100 0 0 {name=R1 W=0.35 L=14 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1400 70 0 0 {name=l9 lab=ibias}
C {devices/lab_pin.sym} -1400 130 0 0 {name=l10 lab=ngate}
C {devices/lab_pin.sym} -1420 100 0 0 {name=l11 lab=vss}
T {R1 = 15 kOhm: 20 uA x 15 kOhm = 0.3 V
of cascode gate over mirror gate} -1360 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 300 0 0 {name=M2 L=4 W=7.88 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 270 0 0 {name=l12 lab=ncopy}
C {devices/lab_pin.sym} -80 330 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} -120 300 0 0 {name=l14 lab=ngate}
C {devices/lab_pin.sym} -80 300 0 0 {name=l15 lab=vss}
T {n copy: 4 units, 39.4 uA into the p diode, so pg and pcascode slew four times faster:
the outputs are within 1 % 0.33 us after a 5 ns power-up ramp; W = 0.985 x 8 um = 7.88 um
sets the outputs at 9.85 uA, the level the DAC and ring codes assume} -60 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 100 0 0 {name=M10 L=2 W=8 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 70 0 0 {name=l16 lab=pcascode}
C {devices/lab_pin.sym} -80 130 0 0 {name=l17 lab=ncopy}
C {devices/lab_pin.sym} -120 100 0 0 {name=l18 lab=ibias}
C {devices/lab_pin.sym} -80 100 0 0 {name=l19 lab=vss}
T {n copy cascode: lvt 4 x 8/2 um, M9's unit, so M2 sees M1's drain voltage
while pcascode follows vdd; 0.12 V over vdsat at ss, -40 C, 1.71 V} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 -200 0 0 {name=R2 W=1.41 L=35 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -230 0 0 {name=l20 lab=pg}
C {devices/lab_pin.sym} 700 -170 0 0 {name=l21 lab=pcascode}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l22 lab=vss}
T {R2 = 8.5 kOhm: 39.4 uA x 8.5 kOhm = 0.34 V of p cascode gate under pg,
so every p unit gets vsd 0.29-0.34 V, 0.12 V or more over vdsat} 740 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -600 0 0 {name=M3 L=4 W=64 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -630 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 720 -570 0 0 {name=l24 lab=pdiode}
C {devices/lab_pin.sym} 680 -600 0 0 {name=l25 lab=pg}
C {devices/lab_pin.sym} 720 -600 0 0 {name=l26 lab=vdd}
T {p diode: lvt 4 units of 64/4 um at 39.4 uA; the low threshold keeps pg 0.91 V over vss
at ss, -40 C, 1.71 V, room for M2 and M10 (a standard 16/4 um diode needs vsg = 1.39 V there);
W/L = 16 holds vdsat at 0.12-0.19 V} 740 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -400 0 0 {name=M11 L=2 W=64 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -430 0 0 {name=l27 lab=pdiode}
C {devices/lab_pin.sym} 720 -370 0 0 {name=l28 lab=pg}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l29 lab=pcascode}
C {devices/lab_pin.sym} 720 -400 0 0 {name=l30 lab=vdd}
T {p diode cascode: lvt 4 x 64/2 um, the output cascode's unit, so M3 sees the outputs' drain voltage.
Its vsd is pg's vsg less M3's vsd, under vdsat at ff, 110 C (0.10 against 0.17 V): the outputs
read 0.5 % high there and still do not move with vdd} 740 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -600 0 0 {name=M4 L=4 W=64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -630 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1720 -570 0 0 {name=l32 lab=mid_ctle}
C {devices/lab_pin.sym} 1680 -600 0 0 {name=l33 lab=pg}
C {devices/lab_pin.sym} 1720 -600 0 0 {name=l34 lab=vdd}
T {output: 64/4 um, one unit of M3, 9.85 uA;
L = 4 um for low gds at 0.3 V of vsd} 1740 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -400 0 0 {name=M12 L=2 W=64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -430 0 0 {name=l35 lab=mid_ctle}
C {devices/lab_pin.sym} 1720 -370 0 0 {name=l36 lab=ib_ctle}
C {devices/lab_pin.sym} 1680 -400 0 0 {name=l37 lab=pcascode}
C {devices/lab_pin.sym} 1720 -400 0 0 {name=l38 lab=vdd}
T {output cascode: 64/2 um, vdsat 0.09-0.15 V; into the DAC's
1.0-1.06 V at 1.71 V it keeps 0.22 V over vdsat;
L = 2 um keeps pcascode light for start-up} 1740 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -600 0 0 {name=M5 L=4 W=64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 -630 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 2220 -570 0 0 {name=l40 lab=mid_dac}
C {devices/lab_pin.sym} 2180 -600 0 0 {name=l41 lab=pg}
C {devices/lab_pin.sym} 2220 -600 0 0 {name=l42 lab=vdd}
T {ib_dac output, as M4} 2240 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -400 0 0 {name=M13 L=2 W=64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 -430 0 0 {name=l43 lab=mid_dac}
C {devices/lab_pin.sym} 2220 -370 0 0 {name=l44 lab=ib_dac}
C {devices/lab_pin.sym} 2180 -400 0 0 {name=l45 lab=pcascode}
C {devices/lab_pin.sym} 2220 -400 0 0 {name=l46 lab=vdd}
T {ib_dac cascode, as M12} 2240 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -600 0 0 {name=M6 L=4 W=64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 -630 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 2720 -570 0 0 {name=l48 lab=mid_vtoi}
C {devices/lab_pin.sym} 2680 -600 0 0 {name=l49 lab=pg}
C {devices/lab_pin.sym} 2720 -600 0 0 {name=l50 lab=vdd}
T {ib_vtoi output, as M4} 2740 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -400 0 0 {name=M14 L=2 W=64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 -430 0 0 {name=l51 lab=mid_vtoi}
C {devices/lab_pin.sym} 2720 -370 0 0 {name=l52 lab=ib_vtoi}
C {devices/lab_pin.sym} 2680 -400 0 0 {name=l53 lab=pcascode}
C {devices/lab_pin.sym} 2720 -400 0 0 {name=l54 lab=vdd}
T {ib_vtoi cascode, as M12} 2740 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 -600 0 0 {name=M7 L=4 W=64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3220 -630 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 3220 -570 0 0 {name=l56 lab=mid_cp}
C {devices/lab_pin.sym} 3180 -600 0 0 {name=l57 lab=pg}
C {devices/lab_pin.sym} 3220 -600 0 0 {name=l58 lab=vdd}
T {ib_cp output, as M4} 3240 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 -400 0 0 {name=M15 L=2 W=64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3220 -430 0 0 {name=l59 lab=mid_cp}
C {devices/lab_pin.sym} 3220 -370 0 0 {name=l60 lab=ib_cp}
C {devices/lab_pin.sym} 3180 -400 0 0 {name=l61 lab=pcascode}
C {devices/lab_pin.sym} 3220 -400 0 0 {name=l62 lab=vdd}
T {ib_cp cascode, as M12} 3240 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 -600 0 0 {name=M8 L=4 W=64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3720 -630 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 3720 -570 0 0 {name=l64 lab=mid_spare}
C {devices/lab_pin.sym} 3680 -600 0 0 {name=l65 lab=pg}
C {devices/lab_pin.sym} 3720 -600 0 0 {name=l66 lab=vdd}
T {ib_spare output, as M4} 3740 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 -400 0 0 {name=M16 L=2 W=64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3720 -430 0 0 {name=l67 lab=mid_spare}
C {devices/lab_pin.sym} 3720 -370 0 0 {name=l68 lab=ib_spare}
C {devices/lab_pin.sym} 3680 -400 0 0 {name=l69 lab=pcascode}
C {devices/lab_pin.sym} 3720 -400 0 0 {name=l70 lab=vdd}
T {ib_spare cascode, as M12} 3740 -440 0 0 0.2 0.2 {}
T {wire estimates: 50 um for ibias and each block bias line} 700 500 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 600 0 0 {name=CW1 m=1 value=10f}
C {devices/lab_pin.sym} 700 570 0 0 {name=l71 lab=ibias}
C {devices/lab_pin.sym} 700 630 0 0 {name=l72 lab=vss}
C {devices/capa.sym} 800 600 0 0 {name=CW2 m=1 value=10f}
C {devices/lab_pin.sym} 800 570 0 0 {name=l73 lab=ib_ctle}
C {devices/lab_pin.sym} 800 630 0 0 {name=l74 lab=vss}
C {devices/capa.sym} 900 600 0 0 {name=CW3 m=1 value=10f}
C {devices/lab_pin.sym} 900 570 0 0 {name=l75 lab=ib_dac}
C {devices/lab_pin.sym} 900 630 0 0 {name=l76 lab=vss}
C {devices/capa.sym} 1000 600 0 0 {name=CW4 m=1 value=10f}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l77 lab=ib_vtoi}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l78 lab=vss}
C {devices/capa.sym} 1100 600 0 0 {name=CW5 m=1 value=10f}
C {devices/lab_pin.sym} 1100 570 0 0 {name=l79 lab=ib_cp}
C {devices/lab_pin.sym} 1100 630 0 0 {name=l80 lab=vss}
C {devices/capa.sym} 1200 600 0 0 {name=CW6 m=1 value=10f}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l81 lab=ib_spare}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l82 lab=vss}
