v {xschem version=3.4.5 file_version=1.2}
K {type=primitive
format="@name @pinlist pd"
template="name=x1"
}
B 4 -30 -10 30 130 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=d0 dir=in}
T {d0} -25 -5 0 0 0.1 0.1 {}
B 5 -42.5 7.5 -37.5 12.5 {name=e0 dir=in}
T {e0} -25 5 0 0 0.1 0.1 {}
B 5 -42.5 17.5 -37.5 22.5 {name=d1 dir=in}
T {d1} -25 15 0 0 0.1 0.1 {}
B 5 -42.5 27.5 -37.5 32.5 {name=e1 dir=in}
T {e1} -25 25 0 0 0.1 0.1 {}
B 5 -42.5 37.5 -37.5 42.5 {name=ck0 dir=in}
T {ck0} -25 35 0 0 0.1 0.1 {}
B 5 -42.5 47.5 -37.5 52.5 {name=ck180 dir=in}
T {ck180} -25 45 0 0 0.1 0.1 {}
B 5 -42.5 57.5 -37.5 62.5 {name=cdr_en dir=in}
T {cdr_en} -25 55 0 0 0.1 0.1 {}
B 5 -42.5 67.5 -37.5 72.5 {name=early dir=out}
T {early} -25 65 0 0 0.1 0.1 {}
B 5 -42.5 77.5 -37.5 82.5 {name=late dir=out}
T {late} -25 75 0 0 0.1 0.1 {}
B 5 -42.5 87.5 -37.5 92.5 {name=early2 dir=out}
T {early2} -25 85 0 0 0.1 0.1 {}
B 5 -42.5 97.5 -37.5 102.5 {name=late2 dir=out}
T {late2} -25 95 0 0 0.1 0.1 {}
B 5 -42.5 107.5 -37.5 112.5 {name=vdd dir=inout}
T {vdd} -25 105 0 0 0.1 0.1 {}
B 5 -42.5 117.5 -37.5 122.5 {name=vss dir=inout}
T {vss} -25 115 0 0 0.1 0.1 {}
T {pd} -25 -25 0 0 0.15 0.15 {}
