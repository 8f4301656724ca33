* two stages of a small flat extraction, for the merge tests
.subckt pair in out mid vdd vss
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.15
X1 vss in out vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.15
X2 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15 M=2
X3 mid out vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=1 l=0.15
X4 out mid sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X5 out mid sky130_fd_pr__cap_mim_m3_1 l=2 w=2
C0 in out 1.5f
C1 out vss 2.0f
C2 out vss 0.5f
C3 mid vss 300a $ **FLOATING
.ends
