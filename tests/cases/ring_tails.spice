* two stages of a current-starved ring, for the tail finder
.subckt ring ck0 ck90 ck180 ck270 ictl band3 band2 band1 band0 rst_n vdd vss
X0 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.7 l=0.35 m=4 mult=4
X1 pb ictl vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.2
X2 ictl ictl vss vss sky130_fd_pr__nfet_01v8 w=2.3 l=0.2
X3 tp0 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 m=12 mult=12
X4 tn0 ictl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.2 m=4 mult=4
X5 ck0 ck90 tp0 vdd sky130_fd_pr__pfet_01v8_lvt w=5.5 l=0.35 m=4 mult=4
X6 ck0 ck90 tn0 vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=4 mult=4
X7 vdd pb tp1 vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 m=12 mult=12
X8 vss ictl tn1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.2 m=4 mult=4
X9 vdd vdd ck90 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X10 ck0 m00 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
.ends
