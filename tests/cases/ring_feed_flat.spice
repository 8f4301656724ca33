* a current-fed ring's feed, one slice and one stage, flat as Magic writes it, for the feed finder
.subckt ring ck0 ck90 ck180 ck270 ictl early late early2 late2 prop_gear band3 band2 band1 band0 rst_n vdd vss
X0 ictl ictl vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
X1 a_10_20# ictl vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
X2 a_70_80# a_10_20# vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
X3 a_10_20# a_50_60# a_70_80# vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
X4 a_50_60# a_50_60# vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2
X5 a_50_60# ictl vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
X6 a_90_100# a_10_20# vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=4 mult=4
X7 a_90_100# a_50_60# vring vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=2 mult=2
X8 vdd a_10_20# a_90_100# vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=4 mult=4
X9 vring a_50_60# a_90_100# vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=2 mult=2
X10 a_110_120# a_10_20# vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
X11 a_130_140# a_50_60# a_110_120# vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5
X12 vring a_150_160# a_130_140# vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
X13 dump late a_130_140# vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
X14 a_150_160# late vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
X15 a_150_160# late vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
X20 vring rst sp vring sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35
X21 ck0 ck90 sp vring sky130_fd_pr__pfet_01v8_lvt w=44 l=0.35
X22 vring ck0 ck180 vring sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
X23 vring rst_n ck0 vring sky130_fd_pr__pfet_01v8 w=2 l=0.15
X24 rst rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
X25 ck0 m00 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=1 mult=1
.ends
