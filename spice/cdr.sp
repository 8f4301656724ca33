* Recovered clock: ring with its current sources, clock buffers, phase detector,
* charge pump and integrator

.subckt cdr d0 e0 d1 e1 cdr_en int_hold rst_n vref_mid
+ band3 band2 band1 band0 dac5 dac4 dac3 dac2 dac1 dac0
+ ib_dac ib_vtoi ib_cp v_int ckb0 ckb90 ckb180 ckb270 vdd vss

* oscillator and the currents summed at its control node
xring ck0 ck90 ck180 ck270 ictl band3 band2 band1 band0 rst_n vdd vss ring
xdac ictl dac5 dac4 dac3 dac2 dac1 dac0 ib_dac vdd vss dac
xvtoi v_int ictl ib_vtoi vdd vss vtoi

* clock buffers
xbuf0 ck0 ckb0 vdd vss clkbuf
xbuf90 ck90 ckb90 vdd vss clkbuf
xbuf180 ck180 ckb180 vdd vss clkbuf
xbuf270 ck270 ckb270 vdd vss clkbuf

* bang-bang loop: proportional current into ictl, integral charge onto v_int
xpd d0 e0 d1 e1 ckb0 ckb180 cdr_en early late early2 late2 vdd vss pd
xcp early late early2 late2 int_hold ictl v_int ib_cp vdd vss cp
xint int_hold vref_mid v_int vdd vss integ

.ends cdr
