v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -110 80 -110 {}
L 4 -80 110 80 110 {}
L 4 -80 -110 -80 110 {}
L 4 80 -110 80 110 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 -100 80 -80 80 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vdd dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vss dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=clk dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=inp dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=inn dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=q dir=out}
B 5 97.5 17.5 102.5 22.5 {name=qb dir=out}
T {vdd} -75 -87 0 0 0.2 0.2 {}
T {vss} -75 -47 0 0 0.2 0.2 {}
T {clk} -75 -7 0 0 0.2 0.2 {}
T {inp} -75 33 0 0 0.2 0.2 {}
T {inn} -75 73 0 0 0.2 0.2 {}
T {q} 60 -27 0 0 0.2 0.2 {}
T {qb} 55 13 0 0 0.2 0.2 {}
T {@symname} -40 -130 0 0 0.25 0.25 {}
T {@name} -40 115 0 0 0.25 0.25 {}
