v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 80 -50 80 50 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 0 100 0 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vdd dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=vbn dir=out}
T {vdd} -75 -27 0 0 0.2 0.2 {}
T {vss} -75 13 0 0 0.2 0.2 {}
T {vbn} 50 -7 0 0 0.2 0.2 {}
T {@symname} -40 -70 0 0 0.25 0.25 {}
T {@name} -40 55 0 0 0.25 0.25 {}
