v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=c4}
C {ipin.sym} -300 40 0 0 {name=p2 lab=c3}
C {opin.sym} -300 80 0 0 {name=p3 lab=late3}
C {opin.sym} -300 120 0 0 {name=p4 lab=eq4}
C {opin.sym} -300 160 0 0 {name=p5 lab=eq3}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vss}
T {Settling window of a coarse step} -300 -300 0 0 0 0.5 0.5 {}
T {eq4 is low while c4 differs from its slow copy (about 4.4 ns at ss after a toggle), which covers the slowest turn select} -300 -240 0 0 0 0.3 0.3 {}
T {(2.7 ns at ss) and the return of an edge that turned before it moved. eq3 does the same for c3 over about 1.2 ns, which covers} -300 -225 0 0 0 0.3 0.3 {}
T {the half cell's selects. late3 is c3 held high while eq4 is low, so the half cell turns only after a double cell has let go.} -300 -210 0 0 0 0.3 0.3 {}
T {Each slow copy is an RC line: the channels of a long NMOS and PMOS with static gates, which follow the corner like the turn selects' feet} -300 -195 0 0 0 0.3 0.3 {}
T {and give no kick from a switching gate.} -300 -180 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MA3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=c3b}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=c3}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {drives the RC line} 0 60 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MA3P l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 0 0 1 {name=l6 sig_type=std_logic lab=c3}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=c3b}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MR3N l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=ramp3}
C {lab_pin.sym} 580 0 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=c3b}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {0.15/2 um pair: c3's window of about 1.2 ns at ss} 600 60 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MR3P l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=c3b}
C {lab_pin.sym} 880 0 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 30 0 0 {name=l15 sig_type=std_logic lab=ramp3}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MS3N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=slow3}
C {lab_pin.sym} 1180 0 0 1 {name=l18 sig_type=std_logic lab=ramp3}
C {lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {switches near half supply on the ramp} 1200 60 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MS3P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 0 0 1 {name=l22 sig_type=std_logic lab=ramp3}
C {lab_pin.sym} 1520 30 0 0 {name=l23 sig_type=std_logic lab=slow3}
C {lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MB3N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 sig_type=std_logic lab=slow3b}
C {lab_pin.sym} 1780 0 0 1 {name=l26 sig_type=std_logic lab=slow3}
C {lab_pin.sym} 1820 30 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MB3P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 0 0 1 {name=l30 sig_type=std_logic lab=slow3}
C {lab_pin.sym} 2120 30 0 0 {name=l31 sig_type=std_logic lab=slow3b}
C {lab_pin.sym} 2120 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MX3N1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l33 sig_type=std_logic lab=x3a}
C {lab_pin.sym} -20 300 0 1 {name=l34 sig_type=std_logic lab=c3}
C {lab_pin.sym} 20 330 0 0 {name=l35 sig_type=std_logic lab=x3an}
C {lab_pin.sym} 20 300 0 0 {name=l36 sig_type=std_logic lab=vss}
T {XNOR of the bit and its slow copy, three NAND2} 0 360 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MX3N2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l37 sig_type=std_logic lab=x3an}
C {lab_pin.sym} 280 300 0 1 {name=l38 sig_type=std_logic lab=slow3}
C {lab_pin.sym} 320 330 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MX3P1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 300 0 1 {name=l42 sig_type=std_logic lab=c3}
C {lab_pin.sym} 620 330 0 0 {name=l43 sig_type=std_logic lab=x3a}
C {lab_pin.sym} 620 300 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MX3P2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 300 0 1 {name=l46 sig_type=std_logic lab=slow3}
C {lab_pin.sym} 920 330 0 0 {name=l47 sig_type=std_logic lab=x3a}
C {lab_pin.sym} 920 300 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MY3N1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l49 sig_type=std_logic lab=x3b}
C {lab_pin.sym} 1180 300 0 1 {name=l50 sig_type=std_logic lab=c3b}
C {lab_pin.sym} 1220 330 0 0 {name=l51 sig_type=std_logic lab=x3bn}
C {lab_pin.sym} 1220 300 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MY3N2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l53 sig_type=std_logic lab=x3bn}
C {lab_pin.sym} 1480 300 0 1 {name=l54 sig_type=std_logic lab=slow3b}
C {lab_pin.sym} 1520 330 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 300 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 300 0 0 {name=MY3P1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 300 0 1 {name=l58 sig_type=std_logic lab=c3b}
C {lab_pin.sym} 1820 330 0 0 {name=l59 sig_type=std_logic lab=x3b}
C {lab_pin.sym} 1820 300 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 300 0 0 {name=MY3P2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 300 0 1 {name=l62 sig_type=std_logic lab=slow3b}
C {lab_pin.sym} 2120 330 0 0 {name=l63 sig_type=std_logic lab=x3b}
C {lab_pin.sym} 2120 300 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MQ3N1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l65 sig_type=std_logic lab=eq3}
C {lab_pin.sym} -20 500 0 1 {name=l66 sig_type=std_logic lab=x3a}
C {lab_pin.sym} 20 530 0 0 {name=l67 sig_type=std_logic lab=eq3n}
C {lab_pin.sym} 20 500 0 0 {name=l68 sig_type=std_logic lab=vss}
T {0.8 um: eq falls about 0.25 ns after the bit at ss, ahead of the fine bits' first stage} 0 560 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=MQ3N2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l69 sig_type=std_logic lab=eq3n}
C {lab_pin.sym} 280 500 0 1 {name=l70 sig_type=std_logic lab=x3b}
C {lab_pin.sym} 320 530 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 500 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MQ3P1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 500 0 1 {name=l74 sig_type=std_logic lab=x3a}
C {lab_pin.sym} 620 530 0 0 {name=l75 sig_type=std_logic lab=eq3}
C {lab_pin.sym} 620 500 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 500 0 0 {name=MQ3P2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 500 0 1 {name=l78 sig_type=std_logic lab=x3b}
C {lab_pin.sym} 920 530 0 0 {name=l79 sig_type=std_logic lab=eq3}
C {lab_pin.sym} 920 500 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MA4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l81 sig_type=std_logic lab=c4b}
C {lab_pin.sym} -20 700 0 1 {name=l82 sig_type=std_logic lab=c4}
C {lab_pin.sym} 20 730 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 700 0 0 {name=l84 sig_type=std_logic lab=vss}
T {drives the RC line} 0 760 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 700 0 0 {name=MA4P l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 700 0 1 {name=l86 sig_type=std_logic lab=c4}
C {lab_pin.sym} 320 730 0 0 {name=l87 sig_type=std_logic lab=c4b}
C {lab_pin.sym} 320 700 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=MR4N l=7u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=l89 sig_type=std_logic lab=ramp4}
C {lab_pin.sym} 580 700 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 730 0 0 {name=l91 sig_type=std_logic lab=c4b}
C {lab_pin.sym} 620 700 0 0 {name=l92 sig_type=std_logic lab=vss}
T {0.15/7 um pair: c4's window of about 4.4 ns at ss} 600 760 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 700 0 0 {name=MR4P l=7u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 670 0 0 {name=l93 sig_type=std_logic lab=c4b}
C {lab_pin.sym} 880 700 0 1 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 730 0 0 {name=l95 sig_type=std_logic lab=ramp4}
C {lab_pin.sym} 920 700 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=MS4N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 0 {name=l97 sig_type=std_logic lab=slow4}
C {lab_pin.sym} 1180 700 0 1 {name=l98 sig_type=std_logic lab=ramp4}
C {lab_pin.sym} 1220 730 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 700 0 0 {name=l100 sig_type=std_logic lab=vss}
T {switches near half supply on the ramp} 1200 760 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 700 0 0 {name=MS4P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 670 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 700 0 1 {name=l102 sig_type=std_logic lab=ramp4}
C {lab_pin.sym} 1520 730 0 0 {name=l103 sig_type=std_logic lab=slow4}
C {lab_pin.sym} 1520 700 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 700 0 0 {name=MB4N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 670 0 0 {name=l105 sig_type=std_logic lab=slow4b}
C {lab_pin.sym} 1780 700 0 1 {name=l106 sig_type=std_logic lab=slow4}
C {lab_pin.sym} 1820 730 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 700 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 700 0 0 {name=MB4P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 670 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 700 0 1 {name=l110 sig_type=std_logic lab=slow4}
C {lab_pin.sym} 2120 730 0 0 {name=l111 sig_type=std_logic lab=slow4b}
C {lab_pin.sym} 2120 700 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MX4N1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l113 sig_type=std_logic lab=x4a}
C {lab_pin.sym} -20 1000 0 1 {name=l114 sig_type=std_logic lab=c4}
C {lab_pin.sym} 20 1030 0 0 {name=l115 sig_type=std_logic lab=x4an}
C {lab_pin.sym} 20 1000 0 0 {name=l116 sig_type=std_logic lab=vss}
T {XNOR of the bit and its slow copy, three NAND2} 0 1060 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=MX4N2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l117 sig_type=std_logic lab=x4an}
C {lab_pin.sym} 280 1000 0 1 {name=l118 sig_type=std_logic lab=slow4}
C {lab_pin.sym} 320 1030 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1000 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=MX4P1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1000 0 1 {name=l122 sig_type=std_logic lab=c4}
C {lab_pin.sym} 620 1030 0 0 {name=l123 sig_type=std_logic lab=x4a}
C {lab_pin.sym} 620 1000 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=MX4P2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1000 0 1 {name=l126 sig_type=std_logic lab=slow4}
C {lab_pin.sym} 920 1030 0 0 {name=l127 sig_type=std_logic lab=x4a}
C {lab_pin.sym} 920 1000 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MY4N1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l129 sig_type=std_logic lab=x4b}
C {lab_pin.sym} 1180 1000 0 1 {name=l130 sig_type=std_logic lab=c4b}
C {lab_pin.sym} 1220 1030 0 0 {name=l131 sig_type=std_logic lab=x4bn}
C {lab_pin.sym} 1220 1000 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=MY4N2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 0 {name=l133 sig_type=std_logic lab=x4bn}
C {lab_pin.sym} 1480 1000 0 1 {name=l134 sig_type=std_logic lab=slow4b}
C {lab_pin.sym} 1520 1030 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1000 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1000 0 0 {name=MY4P1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 1000 0 1 {name=l138 sig_type=std_logic lab=c4b}
C {lab_pin.sym} 1820 1030 0 0 {name=l139 sig_type=std_logic lab=x4b}
C {lab_pin.sym} 1820 1000 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1000 0 0 {name=MY4P2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 970 0 0 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 1000 0 1 {name=l142 sig_type=std_logic lab=slow4b}
C {lab_pin.sym} 2120 1030 0 0 {name=l143 sig_type=std_logic lab=x4b}
C {lab_pin.sym} 2120 1000 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MQ4N1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l145 sig_type=std_logic lab=eq4}
C {lab_pin.sym} -20 1200 0 1 {name=l146 sig_type=std_logic lab=x4a}
C {lab_pin.sym} 20 1230 0 0 {name=l147 sig_type=std_logic lab=eq4n}
C {lab_pin.sym} 20 1200 0 0 {name=l148 sig_type=std_logic lab=vss}
T {0.8 um: eq falls about 0.25 ns after the bit at ss, ahead of the fine bits' first stage} 0 1260 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=MQ4N2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l149 sig_type=std_logic lab=eq4n}
C {lab_pin.sym} 280 1200 0 1 {name=l150 sig_type=std_logic lab=x4b}
C {lab_pin.sym} 320 1230 0 0 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1200 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MQ4P1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1200 0 1 {name=l154 sig_type=std_logic lab=x4a}
C {lab_pin.sym} 620 1230 0 0 {name=l155 sig_type=std_logic lab=eq4}
C {lab_pin.sym} 620 1200 0 0 {name=l156 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=MQ4P2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1200 0 1 {name=l158 sig_type=std_logic lab=x4b}
C {lab_pin.sym} 920 1230 0 0 {name=l159 sig_type=std_logic lab=eq4}
C {lab_pin.sym} 920 1200 0 0 {name=l160 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=ME3N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l161 sig_type=std_logic lab=e3b}
C {lab_pin.sym} -20 1500 0 1 {name=l162 sig_type=std_logic lab=c3}
C {lab_pin.sym} 20 1530 0 0 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1500 0 0 {name=l164 sig_type=std_logic lab=vss}
T {early copy of c3: falls at once, rises about 0.3 ns late, so late3 never drops before eq4 does} 0 1560 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1500 0 0 {name=ME3P l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1470 0 0 {name=l165 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 1500 0 1 {name=l166 sig_type=std_logic lab=c3}
C {lab_pin.sym} 320 1530 0 0 {name=l167 sig_type=std_logic lab=e3b}
C {lab_pin.sym} 320 1500 0 0 {name=l168 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1500 0 0 {name=ML3N1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l169 sig_type=std_logic lab=late3}
C {lab_pin.sym} 580 1500 0 1 {name=l170 sig_type=std_logic lab=e3b}
C {lab_pin.sym} 620 1530 0 0 {name=l171 sig_type=std_logic lab=l3n}
C {lab_pin.sym} 620 1500 0 0 {name=l172 sig_type=std_logic lab=vss}
T {late3 = NAND(e3b, eq4): drives the half cell's select inverter} 600 1560 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1500 0 0 {name=ML3N2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1470 0 0 {name=l173 sig_type=std_logic lab=l3n}
C {lab_pin.sym} 880 1500 0 1 {name=l174 sig_type=std_logic lab=eq4}
C {lab_pin.sym} 920 1530 0 0 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1500 0 0 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=ML3P1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l177 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 1500 0 1 {name=l178 sig_type=std_logic lab=e3b}
C {lab_pin.sym} 1220 1530 0 0 {name=l179 sig_type=std_logic lab=late3}
C {lab_pin.sym} 1220 1500 0 0 {name=l180 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1500 0 0 {name=ML3P2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 0 {name=l181 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 1500 0 1 {name=l182 sig_type=std_logic lab=eq4}
C {lab_pin.sym} 1520 1530 0 0 {name=l183 sig_type=std_logic lab=late3}
C {lab_pin.sym} 1520 1500 0 0 {name=l184 sig_type=std_logic lab=vdd}
