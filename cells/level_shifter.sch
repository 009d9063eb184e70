v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cross-coupled PMOS pair with a series PMOS on each side gated by the low-swing input} -460 -400 0 0 0.3 0.3 {}
T {while its own NMOS pulls down, the series PMOS has only vdd - 0.75 V (0.33 to 0.57 V) of gate drive, which bounds the fight at ss, -20 C, 1.32 V} -460 -370 0 0 0.3 0.3 {}
T {no output inverters: out and outb are the latch nodes, which keeps the switched charge near 6 fF per period} -460 -340 0 0 0.3 0.3 {}
C {iopin.sym} -700 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -170 0 0 {name=p2 lab=vring}
C {iopin.sym} -700 -140 0 0 {name=p3 lab=vss}
C {ipin.sym} -700 -100 0 0 {name=p4 lab=in}
C {opin.sym} -600 -200 0 0 {name=p5 lab=out}
C {opin.sym} -600 -170 0 0 {name=p6 lab=outb}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -100 0 0 {name=MPI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 -100 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} -380 -130 0 0 {name=l2 sig_type=std_logic lab=vring}
C {lab_pin.sym} -380 -70 0 0 {name=l3 sig_type=std_logic lab=inb}
C {lab_pin.sym} -380 -100 0 0 {name=l4 sig_type=std_logic lab=vring}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 100 0 0 {name=MNI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -420 100 0 0 {name=l5 sig_type=std_logic lab=in}
C {lab_pin.sym} -380 70 0 0 {name=l6 sig_type=std_logic lab=inb}
C {lab_pin.sym} -380 130 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {input inverter on vring, minimum size: it only drives two gates and sets the input load} -470 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=MS1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -250 0 0 {name=l9 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -280 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -220 0 0 {name=l11 sig_type=std_logic lab=lim_outb}
C {lab_pin.sym} 20 -250 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {minimum size: weak while in is high, full pull-up while in is low} 40 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 -130 0 0 {name=l14 sig_type=std_logic lab=lim_outb}
C {lab_pin.sym} 20 -70 0 0 {name=l15 sig_type=std_logic lab=outb}
C {lab_pin.sym} 20 -100 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {minimum size: latch and node charge} 40 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l17 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 70 0 0 {name=l18 sig_type=std_logic lab=outb}
C {lab_pin.sym} 20 130 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l20 sig_type=std_logic lab=vss}
T {0.3u: trips at 0.37 to 0.45 V at every corner, about 1.1 ns delay at ss with a 0.75 V gate} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -250 0 0 {name=MS2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -250 0 0 {name=l21 sig_type=std_logic lab=inb}
C {lab_pin.sym} 420 -280 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -220 0 0 {name=l23 sig_type=std_logic lab=lim_out}
C {lab_pin.sym} 420 -250 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l25 sig_type=std_logic lab=outb}
C {lab_pin.sym} 420 -130 0 0 {name=l26 sig_type=std_logic lab=lim_out}
C {lab_pin.sym} 420 -70 0 0 {name=l27 sig_type=std_logic lab=out}
C {lab_pin.sym} 420 -100 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=l29 sig_type=std_logic lab=inb}
C {lab_pin.sym} 420 70 0 0 {name=l30 sig_type=std_logic lab=out}
C {lab_pin.sym} 420 130 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 100 0 0 {name=l32 sig_type=std_logic lab=vss}
T {same as MN1: out carries the sampler and buffer inputs, so its pull-down sets the slower edge} 440 140 0 0 0.2 0.2 {}
