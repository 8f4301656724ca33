* Recovered clock: ring with its feed and current sources, clock buffers, phase detector,
* charge pump and integrator

.subckt cdr d0 e0 d1 e1 cdr_en int_hold rst_n vref_mid
+ band3 band2 band1 band0 dac5 dac4 dac3 dac2 dac1 dac0
+ ib_dac ib_vtoi ib_cp v_int ckb0 ckb90 ckb180 ckb270 vdd vss

* oscillator, its proportional slices steered by the detector, and the currents summed at ictl;
* the acquisition gear stays off
xring ck0 ck90 ck180 ck270 ictl early late early2 late2 vss band3 band2 band1 band0 rst_n vdd vss
+ ring
xdac ictl dac5 dac4 dac3 dac2 dac1 dac0 ib_dac vdd vss dac
xvtoi v_int ictl ib_vtoi vdd vss vtoi

* wire estimates outside the drawn ring: 50 um to the clock buffers, the current sources and
* the detector
cw0 ck0 vss 10f
cw90 ck90 vss 10f
cw180 ck180 vss 10f
cw270 ck270 vss 10f
cwictl ictl vss 10f
cwe early vss 10f
cwl late vss 10f
cwe2 early2 vss 10f
cwl2 late2 vss 10f

* clock buffers, each deciding between its phase and the opposite one
xbuf0 ck0 ck180 ckb0 vdd vss clkbuf
xbuf90 ck90 ck270 ckb90 vdd vss clkbuf
xbuf180 ck180 ck0 ckb180 vdd vss clkbuf
xbuf270 ck270 ck90 ckb270 vdd vss clkbuf

* dummy gates on the edge clocks, twice as wide as the detector and divider clock gates on ckb0
* and ckb180, which also carry wiring and Miller charge; sized in the quad bench to equal delays
xdn90 vss ckb90 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdp90 vdd ckb90 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdn270 vss ckb270 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdp270 vdd ckb270 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=12 ad=3.48 as=3.48 pd=24.58 ps=24.58

* bang-bang loop: proportional slices into vring, integral charge onto v_int
xpd d0 e0 d1 e1 ckb0 ckb180 cdr_en early late early2 late2 vdd vss pd
xcp early late early2 late2 int_hold v_int ib_cp vdd vss cp
xint int_hold vref_mid v_int vdd vss integ

.ends cdr
