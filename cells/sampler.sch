v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM latch: evaluates while clk is high, all four internal nodes precharged to vdd while clk is low} -560 -560 0 0 0.3 0.3 {}
T {set_b and reset_b each drive one inverter, and a NOR SR latch on set and reset holds q and qb through the precharge half of the period} -560 -530 0 0 0.3 0.3 {}
T {inputs are the level shifter's out and outb, which cross near 1.1 V; the offset is held to 50 mV at that common mode in every mismatch sample} -560 -500 0 0 0.3 0.3 {}
C {iopin.sym} -800 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -800 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -800 -230 0 0 {name=p3 lab=clk}
C {ipin.sym} -800 -200 0 0 {name=p4 lab=inp}
C {ipin.sym} -800 -170 0 0 {name=p5 lab=inn}
C {opin.sym} -700 -300 0 0 {name=p6 lab=q}
C {opin.sym} -700 -270 0 0 {name=p7 lab=qb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M0 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l1 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 270 0 0 {name=l2 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 330 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l4 sig_type=std_logic lab=vss}
T {tail 0.3u/0.5u: the inputs sit near 1.1 V, where a strong tail leaves the pair at a large overdrive and little gain ahead of the latch. The weak tail lets the tail node rise and takes the decision to about 1.5 ns at ss} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 150 0 0 {name=M1 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 150 0 0 {name=l5 sig_type=std_logic lab=inp}
C {lab_pin.sym} -180 120 0 0 {name=l6 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} -180 180 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} -180 150 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 150 0 0 {name=M2 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 150 0 0 {name=l9 sig_type=std_logic lab=inn}
C {lab_pin.sym} 220 120 0 0 {name=l10 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 220 180 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 150 0 0 {name=l12 sig_type=std_logic lab=vss}
T {input pair 1u/0.26u, half the gate area of 2u/0.26u, so out and outb move about half the charge into it (3.5 against 6.3 fC per rising edge, extracted, tt). At 0.5u/0.26u the pair alone gave 19 mV of offset sigma, too much for the 50 mV row} 240 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=M3 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 0 0 0 {name=l13 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} -180 -30 0 0 {name=l14 sig_type=std_logic lab=set_b}
C {lab_pin.sym} -180 30 0 0 {name=l15 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} -180 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M4 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l17 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 220 -30 0 0 {name=l18 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 220 30 0 0 {name=l19 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 220 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -150 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 -150 0 0 {name=l21 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} -180 -180 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -120 0 0 {name=l23 sig_type=std_logic lab=set_b}
C {lab_pin.sym} -180 -150 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -150 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -150 0 0 {name=l25 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 220 -180 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -120 0 0 {name=l27 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 220 -150 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {latch NMOS 1u/0.26u: near the 1.1 V input common mode their mismatch is the largest share of the offset (22 mV sigma with the former 1u/0.13u tail), so they do not shrink with the pair. The PMOS pair adds about 7 mV and stays at 0.5u for regeneration at ss, -20 C, 1.08 V} 240 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -300 0 0 {name=M7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 -300 0 0 {name=l29 sig_type=std_logic lab=clk}
C {lab_pin.sym} -380 -330 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 -270 0 0 {name=l31 sig_type=std_logic lab=set_b}
C {lab_pin.sym} -380 -300 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -300 0 0 {name=l33 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 -330 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -270 0 0 {name=l35 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 420 -300 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 100 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 100 0 0 {name=l37 sig_type=std_logic lab=clk}
C {lab_pin.sym} -380 70 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 130 0 0 {name=l39 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} -380 100 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=l41 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 70 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 130 0 0 {name=l43 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 420 100 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {precharge minimum size: 50 ns of low clk is ample} -470 160 0 0 0.2 0.2 {}
T {mid_p and mid_n are precharged too, so no charge left from the last decision reaches the next one} -470 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=M11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -300 0 0 {name=l101 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 820 -330 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -270 0 0 {name=l103 sig_type=std_logic lab=set}
C {lab_pin.sym} 820 -300 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -150 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -150 0 0 {name=l105 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 820 -180 0 0 {name=l106 sig_type=std_logic lab=set}
C {lab_pin.sym} 820 -120 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -150 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=M13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -300 0 0 {name=l109 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 1020 -330 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -270 0 0 {name=l111 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1020 -300 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -150 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -150 0 0 {name=l113 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 1020 -180 0 0 {name=l114 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1020 -120 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -150 0 0 {name=l116 sig_type=std_logic lab=vss}
T {set = NOT(set_b), reset = NOT(reset_b)} 780 -80 0 0 0.2 0.2 {}
T {inverters at minimum size: every fF on set_b or reset_b costs about 0.3 ns of regeneration at ss, and the trip point stays below the 0.54 V where both nodes sit before they part} 780 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -300 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -300 0 0 {name=l117 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1320 -330 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -270 0 0 {name=l119 sig_type=std_logic lab=stack_q}
C {lab_pin.sym} 1320 -300 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -150 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -150 0 0 {name=l121 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1320 -180 0 0 {name=l122 sig_type=std_logic lab=stack_q}
C {lab_pin.sym} 1320 -120 0 0 {name=l123 sig_type=std_logic lab=q}
C {lab_pin.sym} 1320 -150 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M17 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l125 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1320 -30 0 0 {name=l126 sig_type=std_logic lab=q}
C {lab_pin.sym} 1320 30 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l129 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1520 -30 0 0 {name=l130 sig_type=std_logic lab=q}
C {lab_pin.sym} 1520 30 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l132 sig_type=std_logic lab=vss}
T {q = NOR(reset, qb)} 1280 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -300 0 0 {name=l133 sig_type=std_logic lab=set}
C {lab_pin.sym} 1820 -330 0 0 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -270 0 0 {name=l135 sig_type=std_logic lab=stack_qb}
C {lab_pin.sym} 1820 -300 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -150 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -150 0 0 {name=l137 sig_type=std_logic lab=q}
C {lab_pin.sym} 1820 -180 0 0 {name=l138 sig_type=std_logic lab=stack_qb}
C {lab_pin.sym} 1820 -120 0 0 {name=l139 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1820 -150 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M21 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l141 sig_type=std_logic lab=set}
C {lab_pin.sym} 1820 -30 0 0 {name=l142 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1820 30 0 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l145 sig_type=std_logic lab=q}
C {lab_pin.sym} 2020 -30 0 0 {name=l146 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2020 30 0 0 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l148 sig_type=std_logic lab=vss}
T {qb = NOR(set, q)} 1780 60 0 0 0.2 0.2 {}
T {NOR sizes: two 0.3u PMOS in series pull up as one 0.15u device would, enough for one logic input and the other NOR. The feedback PMOS sits next to the output, so its stack node is already at vdd when the output has to rise.} 1280 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 300 0 0 {name=MB1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 300 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 270 0 0 {name=l78 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} -180 330 0 0 {name=l79 sig_type=std_logic lab=tail}
C {lab_pin.sym} -180 300 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MB2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 300 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 270 0 0 {name=l82 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 220 330 0 0 {name=l83 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 300 0 0 {name=l84 sig_type=std_logic lab=vss}
T {weak bypass: an input that flips during evaluation would otherwise strand its side of the latch with no path to the tail and hold both outputs near 0.6 V for several ns at ss} -560 380 0 0 0.2 0.2 {}
T {0.3u/1u has the W/L of the former 0.15u/0.5u and about its drive. With its gate at vdd it carries a large part of the current, and at 0.15u/0.5u its mismatch gave 11 mV of offset sigma} -560 400 0 0 0.2 0.2 {}
