v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {5T OTA drives the pass gate, fb is the inverting input and is tied to vring one level up} -200 -360 0 0 0.3 0.3 {}
T {CC through RZ makes the pass gate the dominant pole, CL holds the ring ripple} -200 -330 0 0 0.3 0.3 {}
C {iopin.sym} -500 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 -170 0 0 {name=p2 lab=vss}
C {ipin.sym} -500 -140 0 0 {name=p3 lab=vref}
C {ipin.sym} -500 -110 0 0 {name=p4 lab=vbn}
C {ipin.sym} -500 -80 0 0 {name=p5 lab=fb}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vring}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 -230 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -170 0 0 {name=l3 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 -200 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {long L: mirror gain and matching} 30 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MP2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -200 0 0 {name=l5 sig_type=std_logic lab=d1}
C {lab_pin.sym} 220 -230 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -170 0 0 {name=l7 sig_type=std_logic lab=gp}
C {lab_pin.sym} 220 -200 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {same as MP1} 230 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=fb}
C {lab_pin.sym} 20 -30 0 0 {name=l10 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 30 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {W/L 2 at 0.5 uA: weak inversion, so gm tracks 1/R of the bias} 30 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l13 sig_type=std_logic lab=vref}
C {lab_pin.sym} 220 -30 0 0 {name=l14 sig_type=std_logic lab=gp}
C {lab_pin.sym} 220 30 0 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {same as MN1} 230 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=MN3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 200 0 0 {name=l17 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 120 170 0 0 {name=l18 sig_type=std_logic lab=tail}
C {lab_pin.sym} 120 230 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 200 0 0 {name=l20 sig_type=std_logic lab=vss}
T {copy of the bias MN1: 1 uA tail} 130 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MPASS l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l21 sig_type=std_logic lab=gp}
C {lab_pin.sym} 420 -230 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -170 0 0 {name=l23 sig_type=std_logic lab=vring}
C {lab_pin.sym} 420 -200 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {wide for gm near weak inversion: rail pole above crossover, 8 uA at 0.33 V drop at ss} 430 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 -100 0 0 {name=RZ w=0.5e-6 l=6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -130 0 0 {name=l25 sig_type=std_logic lab=gp}
C {lab_pin.sym} 600 -70 0 0 {name=l26 sig_type=std_logic lab=nz}
T {20 kOhm (13 to 27 over corners), above 1/gm of MPASS (8 to 14 kOhm): zero in the left half plane} 620 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 50 0 0 {name=CC model=cap_cmim w=22e-6 l=22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 20 0 0 {name=l27 sig_type=std_logic lab=nz}
C {lab_pin.sym} 600 80 0 0 {name=l28 sig_type=std_logic lab=vring}
T {0.73 pF: crossover gm/CC 1.2 to 3.5 MHz over corners} 620 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 50 0 0 {name=CL model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 20 0 0 {name=l29 sig_type=std_logic lab=vring}
C {lab_pin.sym} 800 80 0 0 {name=l30 sig_type=std_logic lab=vss}
T {2.4 pF (2.2 at cap_bcs): ring ripple well under 5 mV} 820 90 0 0 0.2 0.2 {}
T {estimated wiring of the inner nets} 1100 -400 0 0 0.3 0.3 {}
C {capa.sym} 1100 -200 0 0 {name=CW1 m=1 value=2f}
C {lab_pin.sym} 1100 -230 0 0 {name=l31 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1100 -170 0 0 {name=l32 sig_type=std_logic lab=vss}
C {capa.sym} 1250 -200 0 0 {name=CW2 m=1 value=1f}
C {lab_pin.sym} 1250 -230 0 0 {name=l33 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1250 -170 0 0 {name=l34 sig_type=std_logic lab=vss}
C {capa.sym} 1400 -200 0 0 {name=CW3 m=1 value=1f}
C {lab_pin.sym} 1400 -230 0 0 {name=l35 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1400 -170 0 0 {name=l36 sig_type=std_logic lab=vss}
C {capa.sym} 1550 -200 0 0 {name=CW4 m=1 value=1f}
C {lab_pin.sym} 1550 -230 0 0 {name=l37 sig_type=std_logic lab=nz}
C {lab_pin.sym} 1550 -170 0 0 {name=l38 sig_type=std_logic lab=vss}
T {wire loads, not kit capacitors: 2 fF on a net that spans the cell, 1 fF on a local one} 1100 -370 0 0 0.2 0.2 {}
