v {xschem version=3.4.5 file_version=1.2}
K {type=primitive
format="@name @pinlist ring_feed"
template="name=x1"
}
B 4 -30 -10 30 90 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=ictl dir=inout}
T {ictl} -25 -5 0 0 0.1 0.1 {}
B 5 -42.5 7.5 -37.5 12.5 {name=early dir=in}
T {early} -25 5 0 0 0.1 0.1 {}
B 5 -42.5 17.5 -37.5 22.5 {name=late dir=in}
T {late} -25 15 0 0 0.1 0.1 {}
B 5 -42.5 27.5 -37.5 32.5 {name=early2 dir=in}
T {early2} -25 25 0 0 0.1 0.1 {}
B 5 -42.5 37.5 -37.5 42.5 {name=late2 dir=in}
T {late2} -25 35 0 0 0.1 0.1 {}
B 5 -42.5 47.5 -37.5 52.5 {name=prop_gear dir=in}
T {prop_gear} -25 45 0 0 0.1 0.1 {}
B 5 -42.5 57.5 -37.5 62.5 {name=vring dir=inout}
T {vring} -25 55 0 0 0.1 0.1 {}
B 5 -42.5 67.5 -37.5 72.5 {name=vdd dir=inout}
T {vdd} -25 65 0 0 0.1 0.1 {}
B 5 -42.5 77.5 -37.5 82.5 {name=vss dir=inout}
T {vss} -25 75 0 0 0.1 0.1 {}
T {@name} -25 -25 0 0 0.15 0.15 {}
