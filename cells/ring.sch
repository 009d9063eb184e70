v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS pull-ups set most of each period, so the well carries the tuning span} -200 -300 0 0 0.3 0.3 {}
T {NMOS pull-downs short and stronger, so the body effect dominates} -200 -270 0 0 0.3 0.3 {}
T {end dummies have gate, source and drain on well, so nothing forward-biases the input well} -200 -240 0 0 0.3 0.3 {}
C {iopin.sym} -500 -200 0 0 {name=p1 lab=vring}
C {iopin.sym} -500 -170 0 0 {name=p2 lab=vss}
C {iopin.sym} -500 -140 0 0 {name=p3 lab=well}
C {opin.sym} -400 -200 0 0 {name=p4 lab=p0}
C {opin.sym} -400 -170 0 0 {name=p5 lab=p1}
C {opin.sym} -400 -140 0 0 {name=p6 lab=p2}
C {opin.sym} -400 -110 0 0 {name=p7 lab=p3}
C {opin.sym} -400 -80 0 0 {name=p8 lab=p4}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -100 0 0 {name=MPD0 l=0.9u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 -100 0 0 {name=l1 sig_type=std_logic lab=well}
C {lab_pin.sym} -180 -130 0 0 {name=l2 sig_type=std_logic lab=well}
C {lab_pin.sym} -180 -70 0 0 {name=l3 sig_type=std_logic lab=well}
C {lab_pin.sym} -180 -100 0 0 {name=l4 sig_type=std_logic lab=well}
T {dummy} -170 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP0 l=0.9u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l5 sig_type=std_logic lab=p0}
C {lab_pin.sym} 20 -130 0 0 {name=l6 sig_type=std_logic lab=vring}
C {lab_pin.sym} 20 -70 0 0 {name=l7 sig_type=std_logic lab=p1}
C {lab_pin.sym} 20 -100 0 0 {name=l8 sig_type=std_logic lab=well}
T {L 0.9u: 155 MHz at ff and 0.55 V with the real loads, well below the 250 MHz counter} 30 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l9 sig_type=std_logic lab=p0}
C {lab_pin.sym} 20 70 0 0 {name=l10 sig_type=std_logic lab=p1}
C {lab_pin.sym} 20 130 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l12 sig_type=std_logic lab=vss}
T {minimum L, wide: fast fall} 30 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MP1 l=0.9u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -100 0 0 {name=l13 sig_type=std_logic lab=p1}
C {lab_pin.sym} 220 -130 0 0 {name=l14 sig_type=std_logic lab=vring}
C {lab_pin.sym} 220 -70 0 0 {name=l15 sig_type=std_logic lab=p2}
C {lab_pin.sym} 220 -100 0 0 {name=l16 sig_type=std_logic lab=well}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l17 sig_type=std_logic lab=p1}
C {lab_pin.sym} 220 70 0 0 {name=l18 sig_type=std_logic lab=p2}
C {lab_pin.sym} 220 130 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MP2 l=0.9u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l21 sig_type=std_logic lab=p2}
C {lab_pin.sym} 420 -130 0 0 {name=l22 sig_type=std_logic lab=vring}
C {lab_pin.sym} 420 -70 0 0 {name=l23 sig_type=std_logic lab=p3}
C {lab_pin.sym} 420 -100 0 0 {name=l24 sig_type=std_logic lab=well}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=l25 sig_type=std_logic lab=p2}
C {lab_pin.sym} 420 70 0 0 {name=l26 sig_type=std_logic lab=p3}
C {lab_pin.sym} 420 130 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 100 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MP3 l=0.9u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l29 sig_type=std_logic lab=p3}
C {lab_pin.sym} 620 -130 0 0 {name=l30 sig_type=std_logic lab=vring}
C {lab_pin.sym} 620 -70 0 0 {name=l31 sig_type=std_logic lab=p4}
C {lab_pin.sym} 620 -100 0 0 {name=l32 sig_type=std_logic lab=well}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MN3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=l33 sig_type=std_logic lab=p3}
C {lab_pin.sym} 620 70 0 0 {name=l34 sig_type=std_logic lab=p4}
C {lab_pin.sym} 620 130 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MP4 l=0.9u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -100 0 0 {name=l37 sig_type=std_logic lab=p4}
C {lab_pin.sym} 820 -130 0 0 {name=l38 sig_type=std_logic lab=vring}
C {lab_pin.sym} 820 -70 0 0 {name=l39 sig_type=std_logic lab=p0}
C {lab_pin.sym} 820 -100 0 0 {name=l40 sig_type=std_logic lab=well}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MN4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 100 0 0 {name=l41 sig_type=std_logic lab=p4}
C {lab_pin.sym} 820 70 0 0 {name=l42 sig_type=std_logic lab=p0}
C {lab_pin.sym} 820 130 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 100 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MPD1 l=0.9u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -100 0 0 {name=l45 sig_type=std_logic lab=well}
C {lab_pin.sym} 1020 -130 0 0 {name=l46 sig_type=std_logic lab=well}
C {lab_pin.sym} 1020 -70 0 0 {name=l47 sig_type=std_logic lab=well}
C {lab_pin.sym} 1020 -100 0 0 {name=l48 sig_type=std_logic lab=well}
T {dummy} 1030 -60 0 0 0.2 0.2 {}
