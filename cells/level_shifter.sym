v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 -80 90 80 90 {}
L 4 -80 -90 -80 90 {}
L 4 80 -90 80 90 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vdd dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vring dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=in dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=out dir=out}
B 5 97.5 17.5 102.5 22.5 {name=outb dir=out}
T {vdd} -75 -67 0 0 0.2 0.2 {}
T {vring} -75 -27 0 0 0.2 0.2 {}
T {vss} -75 13 0 0 0.2 0.2 {}
T {in} -75 53 0 0 0.2 0.2 {}
T {out} 45 -27 0 0 0.2 0.2 {}
T {outb} 40 13 0 0 0.2 0.2 {}
T {@symname} -50 -110 0 0 0.25 0.25 {}
T {@name} -40 95 0 0 0.25 0.25 {}
