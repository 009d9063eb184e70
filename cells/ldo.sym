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
L 4 80 0 100 0 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vdd dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vss dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=vref dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=vbn dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=fb dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=vring dir=inout}
T {vdd} -75 -87 0 0 0.2 0.2 {}
T {vss} -75 -47 0 0 0.2 0.2 {}
T {vref} -75 -7 0 0 0.2 0.2 {}
T {vbn} -75 33 0 0 0.2 0.2 {}
T {fb} -75 73 0 0 0.2 0.2 {}
T {vring} 40 -7 0 0 0.2 0.2 {}
T {@symname} -40 -130 0 0 0.25 0.25 {}
T {@name} -40 115 0 0 0.25 0.25 {}
