v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 -80 70 80 70 {}
L 4 -80 -70 -80 70 {}
L 4 80 -70 80 70 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=in dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=vss dir=inout}
T {in} -75 -47 0 0 0.2 0.2 {}
T {vdd} -75 -7 0 0 0.2 0.2 {}
T {vss} -75 33 0 0 0.2 0.2 {}
T {@symname} -40 -90 0 0 0.25 0.25 {}
T {@name} -40 75 0 0 0.25 0.25 {}
