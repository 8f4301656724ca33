v {xschem version=3.4.5 file_version=1.2}
K {type=primitive
format="@name @pinlist latch"
template="name=x1"
}
B 4 -30 -10 30 80 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=d dir=in}
T {d} -25 -5 0 0 0.1 0.1 {}
B 5 -42.5 7.5 -37.5 12.5 {name=clk dir=in}
T {clk} -25 5 0 0 0.1 0.1 {}
B 5 -42.5 17.5 -37.5 22.5 {name=clkb dir=in}
T {clkb} -25 15 0 0 0.1 0.1 {}
B 5 -42.5 27.5 -37.5 32.5 {name=rst_n dir=in}
T {rst_n} -25 25 0 0 0.1 0.1 {}
B 5 -42.5 37.5 -37.5 42.5 {name=q dir=out}
T {q} -25 35 0 0 0.1 0.1 {}
B 5 -42.5 47.5 -37.5 52.5 {name=qb dir=out}
T {qb} -25 45 0 0 0.1 0.1 {}
B 5 -42.5 57.5 -37.5 62.5 {name=vdd dir=inout}
T {vdd} -25 55 0 0 0.1 0.1 {}
B 5 -42.5 67.5 -37.5 72.5 {name=vss dir=inout}
T {vss} -25 65 0 0 0.1 0.1 {}
T {latch} -25 -25 0 0 0.15 0.15 {}
