v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=pad}
C {ipin.sym} -400 40 0 0 {name=p2 lab=pd}
C {ipin.sym} -520 80 0 0 {name=p3 lab=code[6]}
C {ipin.sym} -520 100 0 0 {name=p4 lab=code[5]}
C {ipin.sym} -520 120 0 0 {name=p5 lab=code[4]}
C {ipin.sym} -520 140 0 0 {name=p6 lab=code[3]}
C {ipin.sym} -520 160 0 0 {name=p7 lab=code[2]}
C {ipin.sym} -520 180 0 0 {name=p8 lab=code[1]}
C {ipin.sym} -520 200 0 0 {name=p9 lab=code[0]}
C {iopin.sym} -400 120 0 0 {name=p10 lab=vss}
T {rppd is placed on the pad side and sets about 56% of the leg at the typical landing} -400 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 0 0 0 {name=R1 w=10u l=4.82u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -30 0 0 {name=l1 sig_type=std_logic lab=pad}
C {lab_pin.sym} -200 30 0 0 {name=l2 sig_type=std_logic lab=leg}
C {sg13g2_pr/cap_cpara.sym} -100 0 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -100 -30 0 0 {name=l3 sig_type=std_logic lab=leg}
C {lab_pin.sym} -100 30 0 0 {name=l4 sig_type=std_logic lab=vss}
T {leg node, 30 um across the trim array} -80 -10 0 0 0.2 0.2 {}
T {always-on device} 0 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 sig_type=std_logic lab=leg}
C {lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {binary trim, unit devices with m = 2^i so the weights track} 0 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=M2 l=0.13u w=0.28u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l9 sig_type=std_logic lab=leg}
C {lab_pin.sym} 180 260 0 0 {name=l10 sig_type=std_logic lab=code[0]}
C {lab_pin.sym} 220 290 0 0 {name=l11 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 220 260 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 340 0 0 {name=M3 l=0.13u w=0.28u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 310 0 0 {name=l13 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 180 340 0 0 {name=l14 sig_type=std_logic lab=pd}
C {lab_pin.sym} 220 370 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 340 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 260 0 0 {name=M4 l=0.13u w=0.28u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l17 sig_type=std_logic lab=leg}
C {lab_pin.sym} 380 260 0 0 {name=l18 sig_type=std_logic lab=code[1]}
C {lab_pin.sym} 420 290 0 0 {name=l19 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 420 260 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 340 0 0 {name=M5 l=0.13u w=0.28u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 310 0 0 {name=l21 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 380 340 0 0 {name=l22 sig_type=std_logic lab=pd}
C {lab_pin.sym} 420 370 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 340 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 260 0 0 {name=M6 l=0.13u w=0.28u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l25 sig_type=std_logic lab=leg}
C {lab_pin.sym} 580 260 0 0 {name=l26 sig_type=std_logic lab=code[2]}
C {lab_pin.sym} 620 290 0 0 {name=l27 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 620 260 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 340 0 0 {name=M7 l=0.13u w=0.28u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 310 0 0 {name=l29 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 580 340 0 0 {name=l30 sig_type=std_logic lab=pd}
C {lab_pin.sym} 620 370 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 340 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 260 0 0 {name=M8 l=0.13u w=0.28u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l33 sig_type=std_logic lab=leg}
C {lab_pin.sym} 780 260 0 0 {name=l34 sig_type=std_logic lab=code[3]}
C {lab_pin.sym} 820 290 0 0 {name=l35 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 820 260 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 340 0 0 {name=M9 l=0.13u w=0.28u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 310 0 0 {name=l37 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 780 340 0 0 {name=l38 sig_type=std_logic lab=pd}
C {lab_pin.sym} 820 370 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 340 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 260 0 0 {name=M10 l=0.13u w=0.28u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 230 0 0 {name=l41 sig_type=std_logic lab=leg}
C {lab_pin.sym} 980 260 0 0 {name=l42 sig_type=std_logic lab=code[4]}
C {lab_pin.sym} 1020 290 0 0 {name=l43 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 1020 260 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 340 0 0 {name=M11 l=0.13u w=0.28u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 310 0 0 {name=l45 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 980 340 0 0 {name=l46 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1020 370 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 340 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=M12 l=0.13u w=0.28u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l49 sig_type=std_logic lab=leg}
C {lab_pin.sym} 1180 260 0 0 {name=l50 sig_type=std_logic lab=code[5]}
C {lab_pin.sym} 1220 290 0 0 {name=l51 sig_type=std_logic lab=trim5}
C {lab_pin.sym} 1220 260 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 340 0 0 {name=M13 l=0.13u w=0.28u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 310 0 0 {name=l53 sig_type=std_logic lab=trim5}
C {lab_pin.sym} 1180 340 0 0 {name=l54 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1220 370 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 340 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 260 0 0 {name=M14 l=0.13u w=0.28u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 230 0 0 {name=l57 sig_type=std_logic lab=leg}
C {lab_pin.sym} 1380 260 0 0 {name=l58 sig_type=std_logic lab=code[6]}
C {lab_pin.sym} 1420 290 0 0 {name=l59 sig_type=std_logic lab=trim6}
C {lab_pin.sym} 1420 260 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 340 0 0 {name=M15 l=0.13u w=0.28u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 310 0 0 {name=l61 sig_type=std_logic lab=trim6}
C {lab_pin.sym} 1380 340 0 0 {name=l62 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1420 370 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 340 0 0 {name=l64 sig_type=std_logic lab=vss}
