v {xschem version=3.4.5 file_version=1.2}
K {type=primitive
format="@name @pinlist ring_stage"
template="name=x1"
}
B 4 -30 -10 30 120 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=in_a dir=in}
T {in_a} -25 -5 0 0 0.1 0.1 {}
B 5 -42.5 7.5 -37.5 12.5 {name=in_b dir=in}
T {in_b} -25 5 0 0 0.1 0.1 {}
B 5 -42.5 17.5 -37.5 22.5 {name=out_a dir=out}
T {out_a} -25 15 0 0 0.1 0.1 {}
B 5 -42.5 27.5 -37.5 32.5 {name=out_b dir=out}
T {out_b} -25 25 0 0 0.1 0.1 {}
B 5 -42.5 37.5 -37.5 42.5 {name=en dir=in}
T {en} -25 35 0 0 0.1 0.1 {}
B 5 -42.5 47.5 -37.5 52.5 {name=en_n dir=in}
T {en_n} -25 45 0 0 0.1 0.1 {}
B 5 -42.5 57.5 -37.5 62.5 {name=set_a dir=in}
T {set_a} -25 55 0 0 0.1 0.1 {}
B 5 -42.5 67.5 -37.5 72.5 {name=clr_a dir=in}
T {clr_a} -25 65 0 0 0.1 0.1 {}
B 5 -42.5 77.5 -37.5 82.5 {name=set_b dir=in}
T {set_b} -25 75 0 0 0.1 0.1 {}
B 5 -42.5 87.5 -37.5 92.5 {name=clr_b dir=in}
T {clr_b} -25 85 0 0 0.1 0.1 {}
B 5 -42.5 97.5 -37.5 102.5 {name=vring dir=inout}
T {vring} -25 95 0 0 0.1 0.1 {}
B 5 -42.5 107.5 -37.5 112.5 {name=vss dir=inout}
T {vss} -25 105 0 0 0.1 0.1 {}
T {@name} -25 -25 0 0 0.15 0.15 {}
