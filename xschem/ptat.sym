v {xschem version=3.4.5 file_version=1.2}
K {type=primitive
format="@name @pinlist ptat"
template="name=x1"
}
B 4 -30 -10 30 30 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=out dir=inout}
T {out} -25 -5 0 0 0.1 0.1 {}
B 5 -42.5 7.5 -37.5 12.5 {name=vdd dir=inout}
T {vdd} -25 5 0 0 0.1 0.1 {}
B 5 -42.5 17.5 -37.5 22.5 {name=vss dir=inout}
T {vss} -25 15 0 0 0.1 0.1 {}
T {ptat} -25 -25 0 0 0.15 0.15 {}
