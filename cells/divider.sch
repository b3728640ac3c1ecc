v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -200 40 0 0 {name=p2 lab=rst}
C {opin.sym} -200 80 0 0 {name=p3 lab=clk500}
C {opin.sym} -200 120 0 0 {name=p4 lab=clk250}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vss}
T {Strobe divider} -200 -200 0 0 0.5 0.5 {}
T {Reset drives the master through a NAND and the slave through a NOR, so releasing reset in either clock phase} -200 -140 0 0 0.25 0.25 {}
T {keeps both outputs low. The slave node drives the output inverter directly to keep clock to output short.} -200 -110 0 0 0.25 0.25 {}
T {local clock and reset inverters} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 0 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 30 0 0 {name=l5 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 140 0 0 1 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 180 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l9 sig_type=std_logic lab=clk_i}
C {lab_pin.sym} 300 0 0 1 {name=l10 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 340 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=M10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 30 0 0 {name=l13 sig_type=std_logic lab=clk_i}
C {lab_pin.sym} 460 0 0 1 {name=l14 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 500 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l17 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 620 0 0 1 {name=l18 sig_type=std_logic lab=rst}
C {lab_pin.sym} 660 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l21 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 780 0 0 1 {name=l22 sig_type=std_logic lab=rst}
C {lab_pin.sym} 820 -30 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {flop a master} 0 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 sig_type=std_logic lab=s3_a}
C {lab_pin.sym} -20 200 0 1 {name=l26 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 20 230 0 0 {name=l27 sig_type=std_logic lab=m1_a}
C {lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 200 0 0 {name=MA2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 230 0 0 {name=l29 sig_type=std_logic lab=s3_a}
C {lab_pin.sym} 140 200 0 1 {name=l30 sig_type=std_logic lab=clk_i}
C {lab_pin.sym} 180 170 0 0 {name=l31 sig_type=std_logic lab=m1_a}
C {lab_pin.sym} 180 200 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=MA3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 170 0 0 {name=l33 sig_type=std_logic lab=m2_a}
C {lab_pin.sym} 300 200 0 1 {name=l34 sig_type=std_logic lab=m1_a}
C {lab_pin.sym} 340 230 0 0 {name=l35 sig_type=std_logic lab=xm_a}
C {lab_pin.sym} 340 200 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 200 0 0 {name=MA4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 170 0 0 {name=l37 sig_type=std_logic lab=xm_a}
C {lab_pin.sym} 460 200 0 1 {name=l38 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 500 230 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 200 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 200 0 0 {name=MA5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 0 {name=l41 sig_type=std_logic lab=m2_a}
C {lab_pin.sym} 620 200 0 1 {name=l42 sig_type=std_logic lab=m1_a}
C {lab_pin.sym} 660 170 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 200 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MA6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l45 sig_type=std_logic lab=m2_a}
C {lab_pin.sym} 780 200 0 1 {name=l46 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 820 170 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 200 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 200 0 0 {name=MA7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 170 0 0 {name=l49 sig_type=std_logic lab=m3_a}
C {lab_pin.sym} 940 200 0 1 {name=l50 sig_type=std_logic lab=m2_a}
C {lab_pin.sym} 980 230 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 200 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 200 0 0 {name=MA8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 230 0 0 {name=l53 sig_type=std_logic lab=m3_a}
C {lab_pin.sym} 1100 200 0 1 {name=l54 sig_type=std_logic lab=m2_a}
C {lab_pin.sym} 1140 170 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 200 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 200 0 0 {name=MA9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 170 0 0 {name=l57 sig_type=std_logic lab=m3_a}
C {lab_pin.sym} 1260 200 0 1 {name=l58 sig_type=std_logic lab=clk_i}
C {lab_pin.sym} 1300 230 0 0 {name=l59 sig_type=std_logic lab=m1_a}
C {lab_pin.sym} 1300 200 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 200 0 0 {name=MA10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 230 0 0 {name=l61 sig_type=std_logic lab=m3_a}
C {lab_pin.sym} 1420 200 0 1 {name=l62 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1460 170 0 0 {name=l63 sig_type=std_logic lab=m1_a}
C {lab_pin.sym} 1460 200 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {flop a slave} 0 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MA11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l65 sig_type=std_logic lab=m2_a}
C {lab_pin.sym} -20 400 0 1 {name=l66 sig_type=std_logic lab=clk_i}
C {lab_pin.sym} 20 430 0 0 {name=l67 sig_type=std_logic lab=s1_a}
C {lab_pin.sym} 20 400 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 400 0 0 {name=MA12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 430 0 0 {name=l69 sig_type=std_logic lab=m2_a}
C {lab_pin.sym} 140 400 0 1 {name=l70 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 180 370 0 0 {name=l71 sig_type=std_logic lab=s1_a}
C {lab_pin.sym} 180 400 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 400 0 0 {name=MA13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 370 0 0 {name=l73 sig_type=std_logic lab=q_a}
C {lab_pin.sym} 300 400 0 1 {name=l74 sig_type=std_logic lab=s1_a}
C {lab_pin.sym} 340 430 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 400 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 400 0 0 {name=MA14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 370 0 0 {name=l77 sig_type=std_logic lab=q_a}
C {lab_pin.sym} 460 400 0 1 {name=l78 sig_type=std_logic lab=rst}
C {lab_pin.sym} 500 430 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 400 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 400 0 0 {name=MA15 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 430 0 0 {name=l81 sig_type=std_logic lab=xs_a}
C {lab_pin.sym} 620 400 0 1 {name=l82 sig_type=std_logic lab=s1_a}
C {lab_pin.sym} 660 370 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 400 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MA16 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 430 0 0 {name=l85 sig_type=std_logic lab=q_a}
C {lab_pin.sym} 780 400 0 1 {name=l86 sig_type=std_logic lab=rst}
C {lab_pin.sym} 820 370 0 0 {name=l87 sig_type=std_logic lab=xs_a}
C {lab_pin.sym} 820 400 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 400 0 0 {name=MA17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 370 0 0 {name=l89 sig_type=std_logic lab=s3_a}
C {lab_pin.sym} 940 400 0 1 {name=l90 sig_type=std_logic lab=q_a}
C {lab_pin.sym} 980 430 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 400 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 400 0 0 {name=MA18 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 430 0 0 {name=l93 sig_type=std_logic lab=s3_a}
C {lab_pin.sym} 1100 400 0 1 {name=l94 sig_type=std_logic lab=q_a}
C {lab_pin.sym} 1140 370 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 400 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 400 0 0 {name=MA19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 370 0 0 {name=l97 sig_type=std_logic lab=s3_a}
C {lab_pin.sym} 1260 400 0 1 {name=l98 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1300 430 0 0 {name=l99 sig_type=std_logic lab=s1_a}
C {lab_pin.sym} 1300 400 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 400 0 0 {name=MA20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 430 0 0 {name=l101 sig_type=std_logic lab=s3_a}
C {lab_pin.sym} 1420 400 0 1 {name=l102 sig_type=std_logic lab=clk_i}
C {lab_pin.sym} 1460 370 0 0 {name=l103 sig_type=std_logic lab=s1_a}
C {lab_pin.sym} 1460 400 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MA21 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l105 sig_type=std_logic lab=clk500}
C {lab_pin.sym} 1580 400 0 1 {name=l106 sig_type=std_logic lab=s1_a}
C {lab_pin.sym} 1620 430 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 400 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 400 0 0 {name=MA22 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 430 0 0 {name=l109 sig_type=std_logic lab=clk500}
C {lab_pin.sym} 1740 400 0 1 {name=l110 sig_type=std_logic lab=s1_a}
C {lab_pin.sym} 1780 370 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 400 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {next clk250, XNOR of both outputs} 0 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l113 sig_type=std_logic lab=q_b}
C {lab_pin.sym} -20 600 0 1 {name=l114 sig_type=std_logic lab=q_a}
C {lab_pin.sym} 20 630 0 0 {name=l115 sig_type=std_logic lab=d_b}
C {lab_pin.sym} 20 600 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 600 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 630 0 0 {name=l117 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 140 600 0 1 {name=l118 sig_type=std_logic lab=s3_a}
C {lab_pin.sym} 180 570 0 0 {name=l119 sig_type=std_logic lab=d_b}
C {lab_pin.sym} 180 600 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 600 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 570 0 0 {name=l121 sig_type=std_logic lab=s3_b}
C {lab_pin.sym} 300 600 0 1 {name=l122 sig_type=std_logic lab=s3_a}
C {lab_pin.sym} 340 630 0 0 {name=l123 sig_type=std_logic lab=d_b}
C {lab_pin.sym} 340 600 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 600 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 630 0 0 {name=l125 sig_type=std_logic lab=s3_b}
C {lab_pin.sym} 460 600 0 1 {name=l126 sig_type=std_logic lab=q_a}
C {lab_pin.sym} 500 570 0 0 {name=l127 sig_type=std_logic lab=d_b}
C {lab_pin.sym} 500 600 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {flop b master} 0 720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l129 sig_type=std_logic lab=d_b}
C {lab_pin.sym} -20 800 0 1 {name=l130 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 20 830 0 0 {name=l131 sig_type=std_logic lab=m1_b}
C {lab_pin.sym} 20 800 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 800 0 0 {name=MB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 830 0 0 {name=l133 sig_type=std_logic lab=d_b}
C {lab_pin.sym} 140 800 0 1 {name=l134 sig_type=std_logic lab=clk_i}
C {lab_pin.sym} 180 770 0 0 {name=l135 sig_type=std_logic lab=m1_b}
C {lab_pin.sym} 180 800 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 800 0 0 {name=MB3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 770 0 0 {name=l137 sig_type=std_logic lab=m2_b}
C {lab_pin.sym} 300 800 0 1 {name=l138 sig_type=std_logic lab=m1_b}
C {lab_pin.sym} 340 830 0 0 {name=l139 sig_type=std_logic lab=xm_b}
C {lab_pin.sym} 340 800 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 800 0 0 {name=MB4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 770 0 0 {name=l141 sig_type=std_logic lab=xm_b}
C {lab_pin.sym} 460 800 0 1 {name=l142 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 500 830 0 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 800 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 800 0 0 {name=MB5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 830 0 0 {name=l145 sig_type=std_logic lab=m2_b}
C {lab_pin.sym} 620 800 0 1 {name=l146 sig_type=std_logic lab=m1_b}
C {lab_pin.sym} 660 770 0 0 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 800 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MB6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 830 0 0 {name=l149 sig_type=std_logic lab=m2_b}
C {lab_pin.sym} 780 800 0 1 {name=l150 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 820 770 0 0 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 800 0 0 {name=l152 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 800 0 0 {name=MB7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 770 0 0 {name=l153 sig_type=std_logic lab=m3_b}
C {lab_pin.sym} 940 800 0 1 {name=l154 sig_type=std_logic lab=m2_b}
C {lab_pin.sym} 980 830 0 0 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 800 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 800 0 0 {name=MB8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 830 0 0 {name=l157 sig_type=std_logic lab=m3_b}
C {lab_pin.sym} 1100 800 0 1 {name=l158 sig_type=std_logic lab=m2_b}
C {lab_pin.sym} 1140 770 0 0 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 800 0 0 {name=l160 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 800 0 0 {name=MB9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 770 0 0 {name=l161 sig_type=std_logic lab=m3_b}
C {lab_pin.sym} 1260 800 0 1 {name=l162 sig_type=std_logic lab=clk_i}
C {lab_pin.sym} 1300 830 0 0 {name=l163 sig_type=std_logic lab=m1_b}
C {lab_pin.sym} 1300 800 0 0 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 800 0 0 {name=MB10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 830 0 0 {name=l165 sig_type=std_logic lab=m3_b}
C {lab_pin.sym} 1420 800 0 1 {name=l166 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1460 770 0 0 {name=l167 sig_type=std_logic lab=m1_b}
C {lab_pin.sym} 1460 800 0 0 {name=l168 sig_type=std_logic lab=vdd}
T {flop b slave} 0 920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MB11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l169 sig_type=std_logic lab=m2_b}
C {lab_pin.sym} -20 1000 0 1 {name=l170 sig_type=std_logic lab=clk_i}
C {lab_pin.sym} 20 1030 0 0 {name=l171 sig_type=std_logic lab=s1_b}
C {lab_pin.sym} 20 1000 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1000 0 0 {name=MB12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1030 0 0 {name=l173 sig_type=std_logic lab=m2_b}
C {lab_pin.sym} 140 1000 0 1 {name=l174 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 180 970 0 0 {name=l175 sig_type=std_logic lab=s1_b}
C {lab_pin.sym} 180 1000 0 0 {name=l176 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1000 0 0 {name=MB13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 970 0 0 {name=l177 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 300 1000 0 1 {name=l178 sig_type=std_logic lab=s1_b}
C {lab_pin.sym} 340 1030 0 0 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 1000 0 0 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1000 0 0 {name=MB14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 970 0 0 {name=l181 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 460 1000 0 1 {name=l182 sig_type=std_logic lab=rst}
C {lab_pin.sym} 500 1030 0 0 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 1000 0 0 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1000 0 0 {name=MB15 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1030 0 0 {name=l185 sig_type=std_logic lab=xs_b}
C {lab_pin.sym} 620 1000 0 1 {name=l186 sig_type=std_logic lab=s1_b}
C {lab_pin.sym} 660 970 0 0 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 1000 0 0 {name=l188 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=MB16 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1030 0 0 {name=l189 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 780 1000 0 1 {name=l190 sig_type=std_logic lab=rst}
C {lab_pin.sym} 820 970 0 0 {name=l191 sig_type=std_logic lab=xs_b}
C {lab_pin.sym} 820 1000 0 0 {name=l192 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1000 0 0 {name=MB17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 970 0 0 {name=l193 sig_type=std_logic lab=s3_b}
C {lab_pin.sym} 940 1000 0 1 {name=l194 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 980 1030 0 0 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1000 0 0 {name=l196 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1000 0 0 {name=MB18 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 1030 0 0 {name=l197 sig_type=std_logic lab=s3_b}
C {lab_pin.sym} 1100 1000 0 1 {name=l198 sig_type=std_logic lab=q_b}
C {lab_pin.sym} 1140 970 0 0 {name=l199 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 1000 0 0 {name=l200 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1000 0 0 {name=MB19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 970 0 0 {name=l201 sig_type=std_logic lab=s3_b}
C {lab_pin.sym} 1260 1000 0 1 {name=l202 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1300 1030 0 0 {name=l203 sig_type=std_logic lab=s1_b}
C {lab_pin.sym} 1300 1000 0 0 {name=l204 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1000 0 0 {name=MB20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1030 0 0 {name=l205 sig_type=std_logic lab=s3_b}
C {lab_pin.sym} 1420 1000 0 1 {name=l206 sig_type=std_logic lab=clk_i}
C {lab_pin.sym} 1460 970 0 0 {name=l207 sig_type=std_logic lab=s1_b}
C {lab_pin.sym} 1460 1000 0 0 {name=l208 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=MB21 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l209 sig_type=std_logic lab=clk250}
C {lab_pin.sym} 1580 1000 0 1 {name=l210 sig_type=std_logic lab=s1_b}
C {lab_pin.sym} 1620 1030 0 0 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1000 0 0 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1000 0 0 {name=MB22 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1030 0 0 {name=l213 sig_type=std_logic lab=clk250}
C {lab_pin.sym} 1740 1000 0 1 {name=l214 sig_type=std_logic lab=s1_b}
C {lab_pin.sym} 1780 970 0 0 {name=l215 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 1000 0 0 {name=l216 sig_type=std_logic lab=vdd}
T {wires to both deser4, 60 um} 0 1120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=C1 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l217 sig_type=std_logic lab=clk500}
C {lab_pin.sym} 0 1230 0 0 {name=l218 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 160 1200 0 0 {name=C2 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 160 1170 0 0 {name=l219 sig_type=std_logic lab=clk250}
C {lab_pin.sym} 160 1230 0 0 {name=l220 sig_type=std_logic lab=vss}
