v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {beta multiplier: MN2 is four MN1 wide, R1 sets about 1 uA per branch} -200 -340 0 0 0.3 0.3 {}
T {start-up: MS2 holds su high until vbn rises, MS1 then pulls vbp down into vbn} -200 -310 0 0 0.3 0.3 {}
C {iopin.sym} -500 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 -170 0 0 {name=p2 lab=vss}
C {opin.sym} -400 -200 0 0 {name=p3 lab=vbn}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -230 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -170 0 0 {name=l3 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -200 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {long L: mirror accuracy, fits 1.08 V at ss} 30 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MP1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -200 0 0 {name=l5 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 220 -230 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -170 0 0 {name=l7 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 220 -200 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {same as MP2, 1:1} 230 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN2 l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 -30 0 0 {name=l10 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 30 0 0 {name=l11 sig_type=std_logic lab=nr}
C {lab_pin.sym} 20 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {four fingers of MN1: ln 4 of weak-inversion Vgs across R1} 30 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 20 100 0 0 {name=R1 w=0.5e-6 l=20.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 70 0 0 {name=l13 sig_type=std_logic lab=nr}
C {lab_pin.sym} 20 130 0 0 {name=l14 sig_type=std_logic lab=vss}
T {67 kOhm at tt (44 to 93 over corners): 1 uA per branch} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l15 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 220 -30 0 0 {name=l16 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 220 30 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l18 sig_type=std_logic lab=vss}
T {same W/L as the ldo tail: 1:1 mirror} 230 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MS2 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l19 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 -230 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -170 0 0 {name=l21 sig_type=std_logic lab=su}
C {lab_pin.sym} 420 -200 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {long weak pull-up from vdd: about 0.1 uA, which MS3 overrides once vbn is up. With its source on vbp gear stalled at ff, 85 C} 430 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MS3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l23 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 -30 0 0 {name=l24 sig_type=std_logic lab=su}
C {lab_pin.sym} 420 30 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l26 sig_type=std_logic lab=vss}
T {pulls su hard low once vbn is up: at 1u/1u the weakly held su stalled gear at ff, 85 C} 430 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MS1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l27 sig_type=std_logic lab=su}
C {lab_pin.sym} 620 -30 0 0 {name=l28 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 30 0 0 {name=l29 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 0 0 0 {name=l30 sig_type=std_logic lab=vss}
T {kick: vbp to vbn while su is high, off once running} 630 40 0 0 0.2 0.2 {}
T {estimated wiring of the inner nets} 900 -400 0 0 0.3 0.3 {}
C {capa.sym} 900 -200 0 0 {name=CW1 m=1 value=2f}
C {lab_pin.sym} 900 -230 0 0 {name=l31 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 900 -170 0 0 {name=l32 sig_type=std_logic lab=vss}
C {capa.sym} 1050 -200 0 0 {name=CW2 m=1 value=1f}
C {lab_pin.sym} 1050 -230 0 0 {name=l33 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1050 -170 0 0 {name=l34 sig_type=std_logic lab=vss}
C {capa.sym} 1200 -200 0 0 {name=CW3 m=1 value=1f}
C {lab_pin.sym} 1200 -230 0 0 {name=l35 sig_type=std_logic lab=su}
C {lab_pin.sym} 1200 -170 0 0 {name=l36 sig_type=std_logic lab=vss}
T {wire loads, not kit capacitors: 2 fF on a net that spans the cell, 1 fF on a local one} 900 -370 0 0 0.2 0.2 {}
