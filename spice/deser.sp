* 2:4:8 deserializer with its two quadrature dividers

.subckt deser d0 d1 ckb0 ckb180 rst_n dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 clk_word vdd vss

* dividers
* ck2i toggles after ckb0 falls, half a clock after d0 moves, so it samples d0; ck2q toggles
* after ckb0 rises and samples d1. ck4q toggles on ck2i rising, between the transitions of
* the odd and the even streams, so one phase of CK4 samples all four.
xdiv2 ckb0 ckb180 rst_n ck2i ck2ib ck2q ck2qb vdd vss div2
xdiv4 ck2i ck2ib rst_n ck4i ck4ib ck4q ck4qb vdd vss div2

* 2:4, even bits on ck2i
xe0 d0 ck2i ck2ib rst_n e0 e0b vdd vss msff
xe1 d0 ck2ib ck2i rst_n e1 e1b vdd vss msff
xe0r e0 ck2ib ck2i rst_n e0r e0rb vdd vss msff

* 2:4, odd bits on ck2q
xo0 d1 ck2q ck2qb rst_n o0 o0b vdd vss msff
xo1 d1 ck2qb ck2q rst_n o1 o1b vdd vss msff
xo0r o0 ck2qb ck2q rst_n o0r o0rb vdd vss msff

* 4:8 on ck4q, streams in age order e0r o0r e1 o1
xp0 e0r ck4q ck4qb rst_n p0 p0b vdd vss msff
xp1 o0r ck4q ck4qb rst_n p1 p1b vdd vss msff
xp2 e1 ck4q ck4qb rst_n p2 p2b vdd vss msff
xp3 o1 ck4q ck4qb rst_n p3 p3b vdd vss msff
xr0 p0 ck4qb ck4q rst_n dout0 r0b vdd vss msff
xr1 p1 ck4qb ck4q rst_n dout1 r1b vdd vss msff
xr2 p2 ck4qb ck4q rst_n dout2 r2b vdd vss msff
xr3 p3 ck4qb ck4q rst_n dout3 r3b vdd vss msff
xn0 e0r ck4qb ck4q rst_n dout4 n0b vdd vss msff
xn1 o0r ck4qb ck4q rst_n dout5 n1b vdd vss msff
xn2 e1 ck4qb ck4q rst_n dout6 n2b vdd vss msff
xn3 o1 ck4qb ck4q rst_n dout7 n3b vdd vss msff

* clk_word is ck4q, because every dout moves just after ck4q falls
* driver 1/2 um for 10 fF of wire and the logic's clock pin
xmwp clk_word ck4qb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xmwn clk_word ck4qb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* wire estimates: 50 um to the logic, 30-50 um for the clock lines inside
cw0 dout0 vss 10f
cw1 dout1 vss 10f
cw2 dout2 vss 10f
cw3 dout3 vss 10f
cw4 dout4 vss 10f
cw5 dout5 vss 10f
cw6 dout6 vss 10f
cw7 dout7 vss 10f
cwk clk_word vss 10f
cwd0 d0 vss 5f
cwd1 d1 vss 5f
cwr rst_n vss 10f
cwc0 ck2i vss 6f
cwc1 ck2ib vss 6f
cwc2 ck2q vss 6f
cwc3 ck2qb vss 6f
cwc4 ck4q vss 10f
cwc5 ck4qb vss 10f
.ends deser
