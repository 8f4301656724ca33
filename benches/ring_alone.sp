* ring alone: band 8, 220 uA into ictl, four clock-buffer inputs as its load
vdd vdd 0 {vdd}
* reset and band code 8 from logic drivers of about 1 kohm
vrst rst_d 0 pwl(0 0 0.3n 0 0.35n {vdd})
rrst rst_d rst_n 1k
vb3 b3 0 {vdd}
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
rb3 b3 band3 1k
rb2 b2 band2 1k
rb1 b1 band1 1k
rb0 b0 band0 1k

* mid-range DAC current; the bias source sees the diode at ictl through 200 kohm of output resistance
iictl vdd ictl 220u
rictl vdd ictl 200k

xring ck0 ck90 ck180 ck270 ictl band3 band2 band1 band0 rst_n vdd 0 ring

* clock-buffer first stages (3.5/1.5 um) behind the lane's 50 um wire estimates
.subckt ckload in vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
xn out in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
cin in vss 15f
cout out vss 10f
.ends
xl0 ck0 vdd 0 ckload
xl1 ck90 vdd 0 ckload
xl2 ck180 vdd 0 ckload
xl3 ck270 vdd 0 ckload

.param vhalf='vdd/2'
.option num_threads=1
.tran 20p 25n 0 20p
.meas tran t1 when v(ck0)=vhalf rise=4
.meas tran t2 when v(ck0)=vhalf rise=10
.meas tran freq_mhz param='6/(t2-t1)/1e6'
.end
