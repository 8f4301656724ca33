** a current-fed ring as xschem writes it, its feed and stage in subcircuits, for the feed finder
.subckt ring ck0 ck90 ck180 ck270 ictl early late early2 late2 prop_gear band3 band2 band1 band0 rst_n
+ vdd vss
*.PININFO ck0:O ck90:O
xfeed ictl early late early2 late2 prop_gear vring vdd vss ring_feed
x1 ck0 ck180 na1 nb1 vdd vss vdd vss vdd vss vring vss ring_stage
XM4 rst rst_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
.ends

.subckt ring_stage in_a in_b out_a out_b en en_n set_a clr_a set_b clr_b vring vss
XM1 vring en_n sp vring sky130_fd_pr__pfet_01v8_lvt L=0.35 W=80 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XM5 sp in_a out_a vring sky130_fd_pr__pfet_01v8_lvt L=0.35 W=44 nf=1 mult=1 m=1
XM11 vring out_b out_a vring sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 mult=1 m=1
.ends

.subckt ring_feed ictl early late early2 late2 prop_gear vring vdd vss
XM1 ictl ictl vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 mult=1 m=1
XM2 pbias ictl vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 mult=1 m=1
XM3 mid pbias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 mult=1 m=1
XM4 pbias pcas mid vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 mult=1 m=1
XM5 pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 mult=1 m=1
XM6 src pbias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=32 nf=4 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XM7 vring pcas src vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=2 mult=1 m=1
XM8 s1 pbias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 mult=1 m=1
XM9 d1 pcas s1 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 mult=1 m=1
XM10 vring late d1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 mult=1 m=1
XM11 dump late_b d1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 mult=1 m=1
.ends
