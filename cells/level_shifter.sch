v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cross-coupled PMOS pair with a series PMOS on each side gated by the low-swing input} -460 -400 0 0 0.3 0.3 {}
T {while its own NMOS pulls down, the series PMOS has only vdd - 0.75 V (0.33 to 0.57 V) of gate drive, which bounds the fight at ss, -20 C, 1.32 V} -460 -370 0 0 0.3 0.3 {}
T {out and outb are buffered from the latch nodes, so the sampler inputs and their kickback never load the latch} -460 -340 0 0 0.3 0.3 {}
C {iopin.sym} -700 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -170 0 0 {name=p2 lab=vring}
C {iopin.sym} -700 -140 0 0 {name=p3 lab=vss}
C {ipin.sym} -700 -100 0 0 {name=p4 lab=in}
C {opin.sym} -600 -200 0 0 {name=p5 lab=out}
C {opin.sym} -600 -170 0 0 {name=p6 lab=outb}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -100 0 0 {name=MPI l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 -100 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} -380 -130 0 0 {name=l2 sig_type=std_logic lab=vring}
C {lab_pin.sym} -380 -70 0 0 {name=l3 sig_type=std_logic lab=inb}
C {lab_pin.sym} -380 -100 0 0 {name=l4 sig_type=std_logic lab=vring}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 100 0 0 {name=MNI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -420 100 0 0 {name=l5 sig_type=std_logic lab=in}
C {lab_pin.sym} -380 70 0 0 {name=l6 sig_type=std_logic lab=inb}
C {lab_pin.sym} -380 130 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {input inverter on vring. MPI 0.45u: inb must rise quickly on the fast falling edge of the ring phase. MNI minimum, because on the slow rising edge MN1 takes in directly; the whole in load stays 1.35u of gate, as before, so the ring tuning is unchanged} -470 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=MS1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -250 0 0 {name=l9 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -280 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -220 0 0 {name=l11 sig_type=std_logic lab=lim_latchb}
C {lab_pin.sym} 20 -250 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {minimum size: weak while in is high, full pull-up while in is low} 40 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l13 sig_type=std_logic lab=latch}
C {lab_pin.sym} 20 -130 0 0 {name=l14 sig_type=std_logic lab=lim_latchb}
C {lab_pin.sym} 20 -70 0 0 {name=l15 sig_type=std_logic lab=latchb}
C {lab_pin.sym} 20 -100 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {minimum size: latch and node charge} 40 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l17 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 70 0 0 {name=l18 sig_type=std_logic lab=latchb}
C {lab_pin.sym} 20 130 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l20 sig_type=std_logic lab=vss}
T {0.6u: at ss, -20 C it conducts only once the phase passes about 0.55 V, late on its slow rising edge, so width buys the rising delay; 0.45u cost 30 to 90 ps at ss} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -250 0 0 {name=MS2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -250 0 0 {name=l21 sig_type=std_logic lab=inb}
C {lab_pin.sym} 420 -280 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -220 0 0 {name=l23 sig_type=std_logic lab=lim_latch}
C {lab_pin.sym} 420 -250 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l25 sig_type=std_logic lab=latchb}
C {lab_pin.sym} 420 -130 0 0 {name=l26 sig_type=std_logic lab=lim_latch}
C {lab_pin.sym} 420 -70 0 0 {name=l27 sig_type=std_logic lab=latch}
C {lab_pin.sym} 420 -100 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=l29 sig_type=std_logic lab=inb}
C {lab_pin.sym} 420 70 0 0 {name=l30 sig_type=std_logic lab=latch}
C {lab_pin.sym} 420 130 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 100 0 0 {name=l32 sig_type=std_logic lab=vss}
T {same as MN1, on one diffusion strip; inb is already squared, so the width only speeds the falling edge} 440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MPO l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -100 0 0 {name=l33 sig_type=std_logic lab=latchb}
C {lab_pin.sym} 820 -130 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -70 0 0 {name=l35 sig_type=std_logic lab=out}
C {lab_pin.sym} 820 -100 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MNO l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 100 0 0 {name=l37 sig_type=std_logic lab=latchb}
C {lab_pin.sym} 820 70 0 0 {name=l38 sig_type=std_logic lab=out}
C {lab_pin.sym} 820 130 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 100 0 0 {name=l40 sig_type=std_logic lab=vss}
T {output inverters on the latch nodes, each driving about 7 fF: the sampler input pair beside it, about 1 fF of wire and the delay cell or pin_load} 760 -330 0 0 0.3 0.3 {}
T {0.4u with a minimum NMOS puts the trip point high, so out rises on the first part of the slow fall of latchb; 0.5u gained nothing at ss and loaded latchb} 840 -140 0 0 0.2 0.2 {}
T {minimum: out falls only as fast as the latch pull-up ahead of it lets, and a wider NMOS lowers the trip point} 840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MPOB l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -100 0 0 {name=l41 sig_type=std_logic lab=latch}
C {lab_pin.sym} 1220 -130 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -70 0 0 {name=l43 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1220 -100 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MNOB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 100 0 0 {name=l45 sig_type=std_logic lab=latch}
C {lab_pin.sym} 1220 70 0 0 {name=l46 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1220 130 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 100 0 0 {name=l48 sig_type=std_logic lab=vss}
T {same as MPO and MNO, so out and outb see equal drive} 1240 140 0 0 0.2 0.2 {}
