* ring alone: band 8, 220 uA into ictl, four clock-buffer inputs as its load
vdd vdd 0 {vdd}
* reset, band code 8 and the detector pairs at rest from logic drivers of about 1 kohm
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
vlow low 0 0
re low early 1k
rl low late 1k
re2 low early2 1k
rl2 low late2 1k
rgear low prop_gear 1k

* mid-range DAC current; the bias source sees the mirror at ictl through 200 kohm of output resistance
iictl vdd ictl 220u
rictl vdd ictl 200k

xring ck0 ck90 ck180 ck270 ictl early late early2 late2 prop_gear band3 band2 band1 band0 rst_n
+ vdd 0 ring

* Clock-buffer inputs, an estimate: each phase drives the input of its own buffer and the
* complementary input of the opposite one, about one 2/0.15 um nmos gate each, behind 5 fF of
* wire
.subckt ckload ck vss
xa vss ck vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb vss ck vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire ck vss 5f
.ends
xl0 ck0 0 ckload
xl1 ck90 0 ckload
xl2 ck180 0 ckload
xl3 ck270 0 ckload

.option num_threads=1
.control
set noaskquit
tran 20p 25n 0 20p

* ck0 swings from vss to vring, which is inside the ring, so the crossings are taken at the
* middle of its own swing over the last 15 ns
meas tran ckmax max v(ck0) from=10n to=25n
meas tran ckmin min v(ck0) from=10n to=25n
let mid = (ckmax + ckmin) / 2
meas tran t1 when v(ck0)=$&mid rise=4
meas tran t2 when v(ck0)=$&mid rise=10
let freq = 6 / (t2 - t1) / 1e6
let swing = ckmax - ckmin
echo "freq_mhz = $&freq"
echo "swing_v = $&swing"
.endc
.end
