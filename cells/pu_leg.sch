v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=pad}
C {ipin.sym} -400 40 0 0 {name=p2 lab=pu_n}
C {ipin.sym} -520 80 0 0 {name=p3 lab=code[6]}
C {ipin.sym} -520 100 0 0 {name=p4 lab=code[5]}
C {ipin.sym} -520 120 0 0 {name=p5 lab=code[4]}
C {ipin.sym} -520 140 0 0 {name=p6 lab=code[3]}
C {ipin.sym} -520 160 0 0 {name=p7 lab=code[2]}
C {ipin.sym} -520 180 0 0 {name=p8 lab=code[1]}
C {ipin.sym} -520 200 0 0 {name=p9 lab=code[0]}
C {iopin.sym} -400 120 0 0 {name=p10 lab=vddq}
C {iopin.sym} -400 160 0 0 {name=p11 lab=vss}
T {rppd is placed on the pad side and sets about 56% of the leg at the typical landing} -400 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 0 0 0 {name=R1 w=10u l=4.82u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -30 0 0 {name=l1 sig_type=std_logic lab=pad}
C {lab_pin.sym} -200 30 0 0 {name=l2 sig_type=std_logic lab=leg}
C {sg13g2_pr/cap_cpara.sym} -100 0 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -100 -30 0 0 {name=l3 sig_type=std_logic lab=leg}
C {lab_pin.sym} -100 30 0 0 {name=l4 sig_type=std_logic lab=vss}
T {leg node, 30 um across the trim array} -80 -10 0 0 0.2 0.2 {}
T {always-on device} 0 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=11.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 sig_type=std_logic lab=vddq}
C {lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=pu_n}
C {lab_pin.sym} 20 30 0 0 {name=l7 sig_type=std_logic lab=leg}
C {lab_pin.sym} 20 0 0 0 {name=l8 sig_type=std_logic lab=vddq}
T {binary trim, unit devices with m = 2^i so the weights track} 0 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 260 0 0 {name=M2 l=0.13u w=0.67u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l9 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 180 260 0 0 {name=l10 sig_type=std_logic lab=code_n0}
C {lab_pin.sym} 220 290 0 0 {name=l11 sig_type=std_logic lab=leg}
C {lab_pin.sym} 220 260 0 0 {name=l12 sig_type=std_logic lab=vddq}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 340 0 0 {name=M3 l=0.13u w=0.67u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 310 0 0 {name=l13 sig_type=std_logic lab=vddq}
C {lab_pin.sym} 180 340 0 0 {name=l14 sig_type=std_logic lab=pu_n}
C {lab_pin.sym} 220 370 0 0 {name=l15 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 220 340 0 0 {name=l16 sig_type=std_logic lab=vddq}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 260 0 0 {name=M4 l=0.13u w=0.67u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l17 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 380 260 0 0 {name=l18 sig_type=std_logic lab=code_n1}
C {lab_pin.sym} 420 290 0 0 {name=l19 sig_type=std_logic lab=leg}
C {lab_pin.sym} 420 260 0 0 {name=l20 sig_type=std_logic lab=vddq}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 340 0 0 {name=M5 l=0.13u w=0.67u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 310 0 0 {name=l21 sig_type=std_logic lab=vddq}
C {lab_pin.sym} 380 340 0 0 {name=l22 sig_type=std_logic lab=pu_n}
C {lab_pin.sym} 420 370 0 0 {name=l23 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 420 340 0 0 {name=l24 sig_type=std_logic lab=vddq}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 260 0 0 {name=M6 l=0.13u w=0.67u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l25 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 580 260 0 0 {name=l26 sig_type=std_logic lab=code_n2}
C {lab_pin.sym} 620 290 0 0 {name=l27 sig_type=std_logic lab=leg}
C {lab_pin.sym} 620 260 0 0 {name=l28 sig_type=std_logic lab=vddq}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 340 0 0 {name=M7 l=0.13u w=0.67u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 310 0 0 {name=l29 sig_type=std_logic lab=vddq}
C {lab_pin.sym} 580 340 0 0 {name=l30 sig_type=std_logic lab=pu_n}
C {lab_pin.sym} 620 370 0 0 {name=l31 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 620 340 0 0 {name=l32 sig_type=std_logic lab=vddq}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 260 0 0 {name=M8 l=0.13u w=0.67u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l33 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 780 260 0 0 {name=l34 sig_type=std_logic lab=code_n3}
C {lab_pin.sym} 820 290 0 0 {name=l35 sig_type=std_logic lab=leg}
C {lab_pin.sym} 820 260 0 0 {name=l36 sig_type=std_logic lab=vddq}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 340 0 0 {name=M9 l=0.13u w=0.67u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 310 0 0 {name=l37 sig_type=std_logic lab=vddq}
C {lab_pin.sym} 780 340 0 0 {name=l38 sig_type=std_logic lab=pu_n}
C {lab_pin.sym} 820 370 0 0 {name=l39 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 820 340 0 0 {name=l40 sig_type=std_logic lab=vddq}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 260 0 0 {name=M10 l=0.13u w=0.67u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 230 0 0 {name=l41 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 980 260 0 0 {name=l42 sig_type=std_logic lab=code_n4}
C {lab_pin.sym} 1020 290 0 0 {name=l43 sig_type=std_logic lab=leg}
C {lab_pin.sym} 1020 260 0 0 {name=l44 sig_type=std_logic lab=vddq}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 340 0 0 {name=M11 l=0.13u w=0.67u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 310 0 0 {name=l45 sig_type=std_logic lab=vddq}
C {lab_pin.sym} 980 340 0 0 {name=l46 sig_type=std_logic lab=pu_n}
C {lab_pin.sym} 1020 370 0 0 {name=l47 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 1020 340 0 0 {name=l48 sig_type=std_logic lab=vddq}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=M12 l=0.13u w=0.67u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l49 sig_type=std_logic lab=trim5}
C {lab_pin.sym} 1180 260 0 0 {name=l50 sig_type=std_logic lab=code_n5}
C {lab_pin.sym} 1220 290 0 0 {name=l51 sig_type=std_logic lab=leg}
C {lab_pin.sym} 1220 260 0 0 {name=l52 sig_type=std_logic lab=vddq}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 340 0 0 {name=M13 l=0.13u w=0.67u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 310 0 0 {name=l53 sig_type=std_logic lab=vddq}
C {lab_pin.sym} 1180 340 0 0 {name=l54 sig_type=std_logic lab=pu_n}
C {lab_pin.sym} 1220 370 0 0 {name=l55 sig_type=std_logic lab=trim5}
C {lab_pin.sym} 1220 340 0 0 {name=l56 sig_type=std_logic lab=vddq}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 260 0 0 {name=M14 l=0.13u w=0.67u ng=1 m=64 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 230 0 0 {name=l57 sig_type=std_logic lab=trim6}
C {lab_pin.sym} 1380 260 0 0 {name=l58 sig_type=std_logic lab=code_n6}
C {lab_pin.sym} 1420 290 0 0 {name=l59 sig_type=std_logic lab=leg}
C {lab_pin.sym} 1420 260 0 0 {name=l60 sig_type=std_logic lab=vddq}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 340 0 0 {name=M15 l=0.13u w=0.67u ng=1 m=64 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 310 0 0 {name=l61 sig_type=std_logic lab=vddq}
C {lab_pin.sym} 1380 340 0 0 {name=l62 sig_type=std_logic lab=pu_n}
C {lab_pin.sym} 1420 370 0 0 {name=l63 sig_type=std_logic lab=trim6}
C {lab_pin.sym} 1420 340 0 0 {name=l64 sig_type=std_logic lab=vddq}
T {code inverters, code[i] = 1 adds strength} 0 500 0 0 0.2 0.2 {}
T {The code is static during use, so these inverters stay minimum size despite the fan-out of the upper bits.} 0 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=M16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l65 sig_type=std_logic lab=vddq}
C {lab_pin.sym} 180 600 0 0 {name=l66 sig_type=std_logic lab=code[0]}
C {lab_pin.sym} 220 630 0 0 {name=l67 sig_type=std_logic lab=code_n0}
C {lab_pin.sym} 220 600 0 0 {name=l68 sig_type=std_logic lab=vddq}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 0 {name=l69 sig_type=std_logic lab=code_n0}
C {lab_pin.sym} 180 700 0 0 {name=l70 sig_type=std_logic lab=code[0]}
C {lab_pin.sym} 220 730 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 700 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l73 sig_type=std_logic lab=vddq}
C {lab_pin.sym} 380 600 0 0 {name=l74 sig_type=std_logic lab=code[1]}
C {lab_pin.sym} 420 630 0 0 {name=l75 sig_type=std_logic lab=code_n1}
C {lab_pin.sym} 420 600 0 0 {name=l76 sig_type=std_logic lab=vddq}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l77 sig_type=std_logic lab=code_n1}
C {lab_pin.sym} 380 700 0 0 {name=l78 sig_type=std_logic lab=code[1]}
C {lab_pin.sym} 420 730 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 700 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l81 sig_type=std_logic lab=vddq}
C {lab_pin.sym} 580 600 0 0 {name=l82 sig_type=std_logic lab=code[2]}
C {lab_pin.sym} 620 630 0 0 {name=l83 sig_type=std_logic lab=code_n2}
C {lab_pin.sym} 620 600 0 0 {name=l84 sig_type=std_logic lab=vddq}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=l85 sig_type=std_logic lab=code_n2}
C {lab_pin.sym} 580 700 0 0 {name=l86 sig_type=std_logic lab=code[2]}
C {lab_pin.sym} 620 730 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 700 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l89 sig_type=std_logic lab=vddq}
C {lab_pin.sym} 780 600 0 0 {name=l90 sig_type=std_logic lab=code[3]}
C {lab_pin.sym} 820 630 0 0 {name=l91 sig_type=std_logic lab=code_n3}
C {lab_pin.sym} 820 600 0 0 {name=l92 sig_type=std_logic lab=vddq}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 0 {name=l93 sig_type=std_logic lab=code_n3}
C {lab_pin.sym} 780 700 0 0 {name=l94 sig_type=std_logic lab=code[3]}
C {lab_pin.sym} 820 730 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 700 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=M24 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l97 sig_type=std_logic lab=vddq}
C {lab_pin.sym} 980 600 0 0 {name=l98 sig_type=std_logic lab=code[4]}
C {lab_pin.sym} 1020 630 0 0 {name=l99 sig_type=std_logic lab=code_n4}
C {lab_pin.sym} 1020 600 0 0 {name=l100 sig_type=std_logic lab=vddq}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 700 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 670 0 0 {name=l101 sig_type=std_logic lab=code_n4}
C {lab_pin.sym} 980 700 0 0 {name=l102 sig_type=std_logic lab=code[4]}
C {lab_pin.sym} 1020 730 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 700 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M26 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l105 sig_type=std_logic lab=vddq}
C {lab_pin.sym} 1180 600 0 0 {name=l106 sig_type=std_logic lab=code[5]}
C {lab_pin.sym} 1220 630 0 0 {name=l107 sig_type=std_logic lab=code_n5}
C {lab_pin.sym} 1220 600 0 0 {name=l108 sig_type=std_logic lab=vddq}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 0 {name=l109 sig_type=std_logic lab=code_n5}
C {lab_pin.sym} 1180 700 0 0 {name=l110 sig_type=std_logic lab=code[5]}
C {lab_pin.sym} 1220 730 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 700 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=M28 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l113 sig_type=std_logic lab=vddq}
C {lab_pin.sym} 1380 600 0 0 {name=l114 sig_type=std_logic lab=code[6]}
C {lab_pin.sym} 1420 630 0 0 {name=l115 sig_type=std_logic lab=code_n6}
C {lab_pin.sym} 1420 600 0 0 {name=l116 sig_type=std_logic lab=vddq}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 700 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 670 0 0 {name=l117 sig_type=std_logic lab=code_n6}
C {lab_pin.sym} 1380 700 0 0 {name=l118 sig_type=std_logic lab=code[6]}
C {lab_pin.sym} 1420 730 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 700 0 0 {name=l120 sig_type=std_logic lab=vss}
