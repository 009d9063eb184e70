v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gate load on the unused level shifter outputs o1 to o4, in place of the kit delay cell on o0} -300 -260 0 0 0.3 0.3 {}
T {source, drain and bulk are on the rail, so nothing behind the gate switches} -300 -230 0 0 0.3 0.3 {}
C {ipin.sym} -300 -160 0 0 {name=p1 lab=in}
C {iopin.sym} -300 -130 0 0 {name=p2 lab=vdd}
C {iopin.sym} -300 -100 0 0 {name=p3 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -130 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -70 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -100 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {0.5u/0.13u: the charge of the delay cell's A pin up to mid-swing, which sets the shifter's delay. The A pin's own 0.42u pair drew 0.82 to 0.87 of it, because the first inner node's overlap and wire add to it} 40 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l5 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 70 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 130 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {0.5u/0.13u, as the PMOS} 40 140 0 0 0.2 0.2 {}
