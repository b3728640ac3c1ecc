v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 1400 -1500 0 0 {name=p1 lab=tap[63]}
C {ipin.sym} 1400 -1480 0 0 {name=p2 lab=tap[62]}
C {ipin.sym} 1400 -1460 0 0 {name=p3 lab=tap[61]}
C {ipin.sym} 1400 -1440 0 0 {name=p4 lab=tap[60]}
C {ipin.sym} 1400 -1420 0 0 {name=p5 lab=tap[59]}
C {ipin.sym} 1400 -1400 0 0 {name=p6 lab=tap[58]}
C {ipin.sym} 1400 -1380 0 0 {name=p7 lab=tap[57]}
C {ipin.sym} 1400 -1360 0 0 {name=p8 lab=tap[56]}
C {ipin.sym} 1400 -1340 0 0 {name=p9 lab=tap[55]}
C {ipin.sym} 1400 -1320 0 0 {name=p10 lab=tap[54]}
C {ipin.sym} 1400 -1300 0 0 {name=p11 lab=tap[53]}
C {ipin.sym} 1400 -1280 0 0 {name=p12 lab=tap[52]}
C {ipin.sym} 1400 -1260 0 0 {name=p13 lab=tap[51]}
C {ipin.sym} 1400 -1240 0 0 {name=p14 lab=tap[50]}
C {ipin.sym} 1400 -1220 0 0 {name=p15 lab=tap[49]}
C {ipin.sym} 1400 -1200 0 0 {name=p16 lab=tap[48]}
C {ipin.sym} 1400 -1180 0 0 {name=p17 lab=tap[47]}
C {ipin.sym} 1400 -1160 0 0 {name=p18 lab=tap[46]}
C {ipin.sym} 1400 -1140 0 0 {name=p19 lab=tap[45]}
C {ipin.sym} 1400 -1120 0 0 {name=p20 lab=tap[44]}
C {ipin.sym} 1400 -1100 0 0 {name=p21 lab=tap[43]}
C {ipin.sym} 1400 -1080 0 0 {name=p22 lab=tap[42]}
C {ipin.sym} 1400 -1060 0 0 {name=p23 lab=tap[41]}
C {ipin.sym} 1400 -1040 0 0 {name=p24 lab=tap[40]}
C {ipin.sym} 1400 -1020 0 0 {name=p25 lab=tap[39]}
C {ipin.sym} 1400 -1000 0 0 {name=p26 lab=tap[38]}
C {ipin.sym} 1400 -980 0 0 {name=p27 lab=tap[37]}
C {ipin.sym} 1400 -960 0 0 {name=p28 lab=tap[36]}
C {ipin.sym} 1400 -940 0 0 {name=p29 lab=tap[35]}
C {ipin.sym} 1400 -920 0 0 {name=p30 lab=tap[34]}
C {ipin.sym} 1400 -900 0 0 {name=p31 lab=tap[33]}
C {ipin.sym} 1400 -880 0 0 {name=p32 lab=tap[32]}
C {ipin.sym} 1400 -860 0 0 {name=p33 lab=tap[31]}
C {ipin.sym} 1400 -840 0 0 {name=p34 lab=tap[30]}
C {ipin.sym} 1400 -820 0 0 {name=p35 lab=tap[29]}
C {ipin.sym} 1400 -800 0 0 {name=p36 lab=tap[28]}
C {ipin.sym} 1400 -780 0 0 {name=p37 lab=tap[27]}
C {ipin.sym} 1400 -760 0 0 {name=p38 lab=tap[26]}
C {ipin.sym} 1400 -740 0 0 {name=p39 lab=tap[25]}
C {ipin.sym} 1400 -720 0 0 {name=p40 lab=tap[24]}
C {ipin.sym} 1400 -700 0 0 {name=p41 lab=tap[23]}
C {ipin.sym} 1400 -680 0 0 {name=p42 lab=tap[22]}
C {ipin.sym} 1400 -660 0 0 {name=p43 lab=tap[21]}
C {ipin.sym} 1400 -640 0 0 {name=p44 lab=tap[20]}
C {ipin.sym} 1400 -620 0 0 {name=p45 lab=tap[19]}
C {ipin.sym} 1400 -600 0 0 {name=p46 lab=tap[18]}
C {ipin.sym} 1400 -580 0 0 {name=p47 lab=tap[17]}
C {ipin.sym} 1400 -560 0 0 {name=p48 lab=tap[16]}
C {ipin.sym} 1400 -540 0 0 {name=p49 lab=tap[15]}
C {ipin.sym} 1400 -520 0 0 {name=p50 lab=tap[14]}
C {ipin.sym} 1400 -500 0 0 {name=p51 lab=tap[13]}
C {ipin.sym} 1400 -480 0 0 {name=p52 lab=tap[12]}
C {ipin.sym} 1400 -460 0 0 {name=p53 lab=tap[11]}
C {ipin.sym} 1400 -440 0 0 {name=p54 lab=tap[10]}
C {ipin.sym} 1400 -420 0 0 {name=p55 lab=tap[9]}
C {ipin.sym} 1400 -400 0 0 {name=p56 lab=tap[8]}
C {ipin.sym} 1400 -380 0 0 {name=p57 lab=tap[7]}
C {ipin.sym} 1400 -360 0 0 {name=p58 lab=tap[6]}
C {ipin.sym} 1400 -340 0 0 {name=p59 lab=tap[5]}
C {ipin.sym} 1400 -320 0 0 {name=p60 lab=tap[4]}
C {ipin.sym} 1400 -300 0 0 {name=p61 lab=tap[3]}
C {ipin.sym} 1400 -280 0 0 {name=p62 lab=tap[2]}
C {ipin.sym} 1400 -260 0 0 {name=p63 lab=tap[1]}
C {ipin.sym} 1400 -240 0 0 {name=p64 lab=tap[0]}
C {ipin.sym} 1400 -200 0 0 {name=p65 lab=code[5]}
C {ipin.sym} 1400 -180 0 0 {name=p66 lab=code[4]}
C {ipin.sym} 1400 -160 0 0 {name=p67 lab=code[3]}
C {ipin.sym} 1400 -140 0 0 {name=p68 lab=code[2]}
C {ipin.sym} 1400 -120 0 0 {name=p69 lab=code[1]}
C {ipin.sym} 1400 -100 0 0 {name=p70 lab=code[0]}
C {opin.sym} 1400 -40 0 0 {name=p71 lab=vref}
C {iopin.sym} 1400 0 0 0 {name=p72 lab=vdd}
C {iopin.sym} 1400 20 0 0 {name=p73 lab=vss}
T {code buffers: codeb = not code, codet = code, one inverter load on each code input} -400 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -680 0 0 {name=MPinvb[5:0] l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -710 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -320 -680 0 0 {name=l75 sig_type=std_logic lab=code[5:0]}
C {lab_pin.sym} -280 -650 0 0 {name=l76 sig_type=std_logic lab=codeb[5:0]}
C {lab_pin.sym} -280 -680 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -580 0 0 {name=MNinvb[5:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -610 0 0 {name=l78 sig_type=std_logic lab=codeb[5:0]}
C {lab_pin.sym} -320 -580 0 0 {name=l79 sig_type=std_logic lab=code[5:0]}
C {lab_pin.sym} -280 -550 0 0 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 -580 0 0 {name=l81 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -680 0 0 {name=MPinvt[5:0] l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -710 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 -680 0 0 {name=l83 sig_type=std_logic lab=codeb[5:0]}
C {lab_pin.sym} -80 -650 0 0 {name=l84 sig_type=std_logic lab=codet[5:0]}
C {lab_pin.sym} -80 -680 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -580 0 0 {name=MNinvt[5:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -610 0 0 {name=l86 sig_type=std_logic lab=codet[5:0]}
C {lab_pin.sym} -120 -580 0 0 {name=l87 sig_type=std_logic lab=codeb[5:0]}
C {lab_pin.sym} -80 -550 0 0 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -580 0 0 {name=l89 sig_type=std_logic lab=vss}
T {binary tree: level k passes the even input while code[k] is low and the odd input while it is high} -400 -460 0 0 0.2 0.2 {}
T {transmission gates n 2u / p 4u, p wider because taps sit at 0.52 to 0.90 VDDQ. The width sets the settling time into the hold capacitor.} -400 -435 0 0 0.2 0.2 {}
T {level 0} -340 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -300 0 0 {name=MNeven0[31:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -330 0 0 {name=l90 sig_type=std_logic lab=tap[62:0:2]}
C {lab_pin.sym} -320 -300 0 0 {name=l91 sig_type=std_logic lab=codeb[0]}
C {lab_pin.sym} -280 -270 0 0 {name=l92 sig_type=std_logic lab=s1[31:0]}
C {lab_pin.sym} -280 -300 0 0 {name=l93 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -200 0 0 {name=MPeven0[31:0] l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -230 0 0 {name=l94 sig_type=std_logic lab=tap[62:0:2]}
C {lab_pin.sym} -320 -200 0 0 {name=l95 sig_type=std_logic lab=codet[0]}
C {lab_pin.sym} -280 -170 0 0 {name=l96 sig_type=std_logic lab=s1[31:0]}
C {lab_pin.sym} -280 -200 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -80 0 0 {name=MNodd0[31:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -110 0 0 {name=l98 sig_type=std_logic lab=tap[63:1:2]}
C {lab_pin.sym} -320 -80 0 0 {name=l99 sig_type=std_logic lab=codet[0]}
C {lab_pin.sym} -280 -50 0 0 {name=l100 sig_type=std_logic lab=s1[31:0]}
C {lab_pin.sym} -280 -80 0 0 {name=l101 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 20 0 0 {name=MPodd0[31:0] l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -10 0 0 {name=l102 sig_type=std_logic lab=tap[63:1:2]}
C {lab_pin.sym} -320 20 0 0 {name=l103 sig_type=std_logic lab=codeb[0]}
C {lab_pin.sym} -280 50 0 0 {name=l104 sig_type=std_logic lab=s1[31:0]}
C {lab_pin.sym} -280 20 0 0 {name=l105 sig_type=std_logic lab=vdd}
T {level 1} -120 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 -300 0 0 {name=MNeven1[15:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -60 -330 0 0 {name=l106 sig_type=std_logic lab=s1[30:0:2]}
C {lab_pin.sym} -100 -300 0 0 {name=l107 sig_type=std_logic lab=codeb[1]}
C {lab_pin.sym} -60 -270 0 0 {name=l108 sig_type=std_logic lab=s2[15:0]}
C {lab_pin.sym} -60 -300 0 0 {name=l109 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 -200 0 0 {name=MPeven1[15:0] l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -60 -230 0 0 {name=l110 sig_type=std_logic lab=s1[30:0:2]}
C {lab_pin.sym} -100 -200 0 0 {name=l111 sig_type=std_logic lab=codet[1]}
C {lab_pin.sym} -60 -170 0 0 {name=l112 sig_type=std_logic lab=s2[15:0]}
C {lab_pin.sym} -60 -200 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 -80 0 0 {name=MNodd1[15:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -60 -110 0 0 {name=l114 sig_type=std_logic lab=s1[31:1:2]}
C {lab_pin.sym} -100 -80 0 0 {name=l115 sig_type=std_logic lab=codet[1]}
C {lab_pin.sym} -60 -50 0 0 {name=l116 sig_type=std_logic lab=s2[15:0]}
C {lab_pin.sym} -60 -80 0 0 {name=l117 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 20 0 0 {name=MPodd1[15:0] l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -60 -10 0 0 {name=l118 sig_type=std_logic lab=s1[31:1:2]}
C {lab_pin.sym} -100 20 0 0 {name=l119 sig_type=std_logic lab=codeb[1]}
C {lab_pin.sym} -60 50 0 0 {name=l120 sig_type=std_logic lab=s2[15:0]}
C {lab_pin.sym} -60 20 0 0 {name=l121 sig_type=std_logic lab=vdd}
T {level 2} 100 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -300 0 0 {name=MNeven2[7:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 -330 0 0 {name=l122 sig_type=std_logic lab=s2[14:0:2]}
C {lab_pin.sym} 120 -300 0 0 {name=l123 sig_type=std_logic lab=codeb[2]}
C {lab_pin.sym} 160 -270 0 0 {name=l124 sig_type=std_logic lab=s3[7:0]}
C {lab_pin.sym} 160 -300 0 0 {name=l125 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -200 0 0 {name=MPeven2[7:0] l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 -230 0 0 {name=l126 sig_type=std_logic lab=s2[14:0:2]}
C {lab_pin.sym} 120 -200 0 0 {name=l127 sig_type=std_logic lab=codet[2]}
C {lab_pin.sym} 160 -170 0 0 {name=l128 sig_type=std_logic lab=s3[7:0]}
C {lab_pin.sym} 160 -200 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -80 0 0 {name=MNodd2[7:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 -110 0 0 {name=l130 sig_type=std_logic lab=s2[15:1:2]}
C {lab_pin.sym} 120 -80 0 0 {name=l131 sig_type=std_logic lab=codet[2]}
C {lab_pin.sym} 160 -50 0 0 {name=l132 sig_type=std_logic lab=s3[7:0]}
C {lab_pin.sym} 160 -80 0 0 {name=l133 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 20 0 0 {name=MPodd2[7:0] l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 -10 0 0 {name=l134 sig_type=std_logic lab=s2[15:1:2]}
C {lab_pin.sym} 120 20 0 0 {name=l135 sig_type=std_logic lab=codeb[2]}
C {lab_pin.sym} 160 50 0 0 {name=l136 sig_type=std_logic lab=s3[7:0]}
C {lab_pin.sym} 160 20 0 0 {name=l137 sig_type=std_logic lab=vdd}
T {level 3} 320 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -300 0 0 {name=MNeven3[3:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -330 0 0 {name=l138 sig_type=std_logic lab=s3[6:0:2]}
C {lab_pin.sym} 340 -300 0 0 {name=l139 sig_type=std_logic lab=codeb[3]}
C {lab_pin.sym} 380 -270 0 0 {name=l140 sig_type=std_logic lab=s4[3:0]}
C {lab_pin.sym} 380 -300 0 0 {name=l141 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -200 0 0 {name=MPeven3[3:0] l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -230 0 0 {name=l142 sig_type=std_logic lab=s3[6:0:2]}
C {lab_pin.sym} 340 -200 0 0 {name=l143 sig_type=std_logic lab=codet[3]}
C {lab_pin.sym} 380 -170 0 0 {name=l144 sig_type=std_logic lab=s4[3:0]}
C {lab_pin.sym} 380 -200 0 0 {name=l145 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -80 0 0 {name=MNodd3[3:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -110 0 0 {name=l146 sig_type=std_logic lab=s3[7:1:2]}
C {lab_pin.sym} 340 -80 0 0 {name=l147 sig_type=std_logic lab=codet[3]}
C {lab_pin.sym} 380 -50 0 0 {name=l148 sig_type=std_logic lab=s4[3:0]}
C {lab_pin.sym} 380 -80 0 0 {name=l149 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 20 0 0 {name=MPodd3[3:0] l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -10 0 0 {name=l150 sig_type=std_logic lab=s3[7:1:2]}
C {lab_pin.sym} 340 20 0 0 {name=l151 sig_type=std_logic lab=codeb[3]}
C {lab_pin.sym} 380 50 0 0 {name=l152 sig_type=std_logic lab=s4[3:0]}
C {lab_pin.sym} 380 20 0 0 {name=l153 sig_type=std_logic lab=vdd}
T {level 4} 540 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -300 0 0 {name=MNeven4[1:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -330 0 0 {name=l154 sig_type=std_logic lab=s4[2:0:2]}
C {lab_pin.sym} 560 -300 0 0 {name=l155 sig_type=std_logic lab=codeb[4]}
C {lab_pin.sym} 600 -270 0 0 {name=l156 sig_type=std_logic lab=s5[1:0]}
C {lab_pin.sym} 600 -300 0 0 {name=l157 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -200 0 0 {name=MPeven4[1:0] l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 -230 0 0 {name=l158 sig_type=std_logic lab=s4[2:0:2]}
C {lab_pin.sym} 560 -200 0 0 {name=l159 sig_type=std_logic lab=codet[4]}
C {lab_pin.sym} 600 -170 0 0 {name=l160 sig_type=std_logic lab=s5[1:0]}
C {lab_pin.sym} 600 -200 0 0 {name=l161 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -80 0 0 {name=MNodd4[1:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -110 0 0 {name=l162 sig_type=std_logic lab=s4[3:1:2]}
C {lab_pin.sym} 560 -80 0 0 {name=l163 sig_type=std_logic lab=codet[4]}
C {lab_pin.sym} 600 -50 0 0 {name=l164 sig_type=std_logic lab=s5[1:0]}
C {lab_pin.sym} 600 -80 0 0 {name=l165 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 20 0 0 {name=MPodd4[1:0] l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 -10 0 0 {name=l166 sig_type=std_logic lab=s4[3:1:2]}
C {lab_pin.sym} 560 20 0 0 {name=l167 sig_type=std_logic lab=codeb[4]}
C {lab_pin.sym} 600 50 0 0 {name=l168 sig_type=std_logic lab=s5[1:0]}
C {lab_pin.sym} 600 20 0 0 {name=l169 sig_type=std_logic lab=vdd}
T {level 5} 760 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -300 0 0 {name=MNeven5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l170 sig_type=std_logic lab=s5[0]}
C {lab_pin.sym} 780 -300 0 0 {name=l171 sig_type=std_logic lab=codeb[5]}
C {lab_pin.sym} 820 -270 0 0 {name=l172 sig_type=std_logic lab=vref}
C {lab_pin.sym} 820 -300 0 0 {name=l173 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MPeven5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l174 sig_type=std_logic lab=s5[0]}
C {lab_pin.sym} 780 -200 0 0 {name=l175 sig_type=std_logic lab=codet[5]}
C {lab_pin.sym} 820 -170 0 0 {name=l176 sig_type=std_logic lab=vref}
C {lab_pin.sym} 820 -200 0 0 {name=l177 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -80 0 0 {name=MNodd5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -110 0 0 {name=l178 sig_type=std_logic lab=s5[1]}
C {lab_pin.sym} 780 -80 0 0 {name=l179 sig_type=std_logic lab=codet[5]}
C {lab_pin.sym} 820 -50 0 0 {name=l180 sig_type=std_logic lab=vref}
C {lab_pin.sym} 820 -80 0 0 {name=l181 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 20 0 0 {name=MPodd5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -10 0 0 {name=l182 sig_type=std_logic lab=s5[1]}
C {lab_pin.sym} 780 20 0 0 {name=l183 sig_type=std_logic lab=codeb[5]}
C {lab_pin.sym} 820 50 0 0 {name=l184 sig_type=std_logic lab=vref}
C {lab_pin.sym} 820 20 0 0 {name=l185 sig_type=std_logic lab=vdd}
T {hold capacitor: 4 x cap_cmim 32u x 32u = 6.2 pF. A StrongARM input kicks back at most} -400 160 0 0 0.2 0.2 {}
T {about 5 fC a decision (a few fF of gate and overlap charge times the swing of its drain and} -400 185 0 0 0.2 0.2 {}
T {tail nodes), so vref moves by 5 fC / 6.2 pF = 0.8 mV, under 1 mV.} -400 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 300 0 0 {name=Chold model=cap_cmim w=32e-6 l=32e-6 m=4 spiceprefix=X}
C {lab_pin.sym} -300 270 0 0 {name=l186 sig_type=std_logic lab=vref}
C {lab_pin.sym} -300 330 0 0 {name=l187 sig_type=std_logic lab=vss}
T {wire loads at 0.1 fF/um, tree column about 250 um (64 taps at 4 um)} -100 160 0 0 0.2 0.2 {}
T {tap feed from the ladder, 20 um} -120 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -100 330 0 0 {name=Cwtap[63:0] model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -100 300 0 0 {name=l188 sig_type=std_logic lab=tap[63:0]}
C {lab_pin.sym} -100 360 0 0 {name=l189 sig_type=std_logic lab=vss}
T {code lines along the column, 250 um} 40 255 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 60 330 0 0 {name=Cwcodet[4:0] model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 60 300 0 0 {name=l190 sig_type=std_logic lab=codet[4:0]}
C {lab_pin.sym} 60 360 0 0 {name=l191 sig_type=std_logic lab=vss}
T {code lines along the column, 250 um} 200 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 220 330 0 0 {name=Cwcodeb[4:0] model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 220 300 0 0 {name=l192 sig_type=std_logic lab=codeb[4:0]}
C {lab_pin.sym} 220 360 0 0 {name=l193 sig_type=std_logic lab=vss}
T {level 3 outputs, 32 um} 360 255 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 380 330 0 0 {name=Cws3[7:0] model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l194 sig_type=std_logic lab=s3[7:0]}
C {lab_pin.sym} 380 360 0 0 {name=l195 sig_type=std_logic lab=vss}
T {level 4 outputs, 64 um} 520 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 540 330 0 0 {name=Cws4[3:0] model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 540 300 0 0 {name=l196 sig_type=std_logic lab=s4[3:0]}
C {lab_pin.sym} 540 360 0 0 {name=l197 sig_type=std_logic lab=vss}
T {level 5 inputs, 128 um} 680 255 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 330 0 0 {name=Cws5[1:0] model=cparasitic C=13f spiceprefix=X}
C {lab_pin.sym} 700 300 0 0 {name=l198 sig_type=std_logic lab=s5[1:0]}
C {lab_pin.sym} 700 360 0 0 {name=l199 sig_type=std_logic lab=vss}
T {vref to hold capacitor and slicer, 50 um} 840 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 860 330 0 0 {name=Cwvref model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 860 300 0 0 {name=l200 sig_type=std_logic lab=vref}
C {lab_pin.sym} 860 360 0 0 {name=l201 sig_type=std_logic lab=vss}
