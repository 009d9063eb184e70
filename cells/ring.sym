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
L 4 -100 -60 -80 -60 {}
L 4 -100 0 -80 0 {}
L 4 -100 60 -80 60 {}
L 4 80 -80 100 -80 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 80 40 100 40 {}
L 4 80 80 100 80 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vring dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=vss dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=well dir=inout}
B 5 97.5 -82.5 102.5 -77.5 {name=p0 dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=p1 dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=p2 dir=out}
B 5 97.5 37.5 102.5 42.5 {name=p3 dir=out}
B 5 97.5 77.5 102.5 82.5 {name=p4 dir=out}
T {vring} -75 -67 0 0 0.2 0.2 {}
T {vss} -75 -7 0 0 0.2 0.2 {}
T {well} -75 53 0 0 0.2 0.2 {}
T {p0} 55 -87 0 0 0.2 0.2 {}
T {p1} 55 -47 0 0 0.2 0.2 {}
T {p2} 55 -7 0 0 0.2 0.2 {}
T {p3} 55 33 0 0 0.2 0.2 {}
T {p4} 55 73 0 0 0.2 0.2 {}
T {@symname} -40 -130 0 0 0.25 0.25 {}
T {@name} -40 115 0 0 0.25 0.25 {}
