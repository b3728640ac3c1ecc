v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {ipin.sym} -400 40 0 0 {name=p2 lab=pu_en}
C {ipin.sym} -400 80 0 0 {name=p3 lab=pd_en}
C {opin.sym} -400 120 0 0 {name=p4 lab=pu_n}
C {opin.sym} -400 160 0 0 {name=p5 lab=pd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vddq}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
T {input and shared gate, x is low only while pulling down} 0 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vddq}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vddq}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 sig_type=std_logic lab=in_n}
C {lab_pin.sym} -20 100 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 130 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l9 sig_type=std_logic lab=vddq}
C {lab_pin.sym} 180 0 0 0 {name=l10 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 220 30 0 0 {name=l11 sig_type=std_logic lab=x}
C {lab_pin.sym} 220 0 0 0 {name=l12 sig_type=std_logic lab=vddq}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l13 sig_type=std_logic lab=vddq}
C {lab_pin.sym} 300 0 0 0 {name=l14 sig_type=std_logic lab=pd_en}
C {lab_pin.sym} 340 30 0 0 {name=l15 sig_type=std_logic lab=x}
C {lab_pin.sym} 340 0 0 0 {name=l16 sig_type=std_logic lab=vddq}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l17 sig_type=std_logic lab=x}
C {lab_pin.sym} 180 100 0 0 {name=l18 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 220 130 0 0 {name=l19 sig_type=std_logic lab=x_mid}
C {lab_pin.sym} 220 100 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 180 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 150 0 0 {name=l21 sig_type=std_logic lab=x_mid}
C {lab_pin.sym} 180 180 0 0 {name=l22 sig_type=std_logic lab=pd_en}
C {lab_pin.sym} 220 210 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 180 0 0 {name=l24 sig_type=std_logic lab=vss}
T {pull-down chain, three inverters after x} 0 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 460 0 0 {name=M7 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l25 sig_type=std_logic lab=vddq}
C {lab_pin.sym} -20 460 0 0 {name=l26 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 490 0 0 {name=l27 sig_type=std_logic lab=pd_a}
C {lab_pin.sym} 20 460 0 0 {name=l28 sig_type=std_logic lab=vddq}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=M8 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l29 sig_type=std_logic lab=pd_a}
C {lab_pin.sym} -20 560 0 0 {name=l30 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 590 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 560 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 460 0 0 {name=M9 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l33 sig_type=std_logic lab=vddq}
C {lab_pin.sym} 180 460 0 0 {name=l34 sig_type=std_logic lab=pd_a}
C {lab_pin.sym} 220 490 0 0 {name=l35 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 220 460 0 0 {name=l36 sig_type=std_logic lab=vddq}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 560 0 0 {name=M10 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 530 0 0 {name=l37 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 180 560 0 0 {name=l38 sig_type=std_logic lab=pd_a}
C {lab_pin.sym} 220 590 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 560 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 460 0 0 {name=M11 l=0.13u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=l41 sig_type=std_logic lab=vddq}
C {lab_pin.sym} 380 460 0 0 {name=l42 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 420 490 0 0 {name=l43 sig_type=std_logic lab=pd}
C {lab_pin.sym} 420 460 0 0 {name=l44 sig_type=std_logic lab=vddq}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 560 0 0 {name=M12 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 530 0 0 {name=l45 sig_type=std_logic lab=pd}
C {lab_pin.sym} 380 560 0 0 {name=l46 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 420 590 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 560 0 0 {name=l48 sig_type=std_logic lab=vss}
T {pull-up chain, gate and two inverters after x} 0 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 820 0 0 {name=M13 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 790 0 0 {name=l49 sig_type=std_logic lab=vddq}
C {lab_pin.sym} -20 820 0 0 {name=l50 sig_type=std_logic lab=pu_en}
C {lab_pin.sym} 20 850 0 0 {name=l51 sig_type=std_logic lab=pu_a}
C {lab_pin.sym} 20 820 0 0 {name=l52 sig_type=std_logic lab=vddq}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 820 0 0 {name=M14 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 790 0 0 {name=l53 sig_type=std_logic lab=vddq}
C {lab_pin.sym} 100 820 0 0 {name=l54 sig_type=std_logic lab=x}
C {lab_pin.sym} 140 850 0 0 {name=l55 sig_type=std_logic lab=pu_a}
C {lab_pin.sym} 140 820 0 0 {name=l56 sig_type=std_logic lab=vddq}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 920 0 0 {name=M15 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 890 0 0 {name=l57 sig_type=std_logic lab=pu_a}
C {lab_pin.sym} -20 920 0 0 {name=l58 sig_type=std_logic lab=pu_en}
C {lab_pin.sym} 20 950 0 0 {name=l59 sig_type=std_logic lab=pu_mid}
C {lab_pin.sym} 20 920 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M16 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l61 sig_type=std_logic lab=pu_mid}
C {lab_pin.sym} -20 1000 0 0 {name=l62 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 1030 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 820 0 0 {name=M17 l=0.13u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 790 0 0 {name=l65 sig_type=std_logic lab=vddq}
C {lab_pin.sym} 380 820 0 0 {name=l66 sig_type=std_logic lab=pu_a}
C {lab_pin.sym} 420 850 0 0 {name=l67 sig_type=std_logic lab=pu_b}
C {lab_pin.sym} 420 820 0 0 {name=l68 sig_type=std_logic lab=vddq}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 920 0 0 {name=M18 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 890 0 0 {name=l69 sig_type=std_logic lab=pu_b}
C {lab_pin.sym} 380 920 0 0 {name=l70 sig_type=std_logic lab=pu_a}
C {lab_pin.sym} 420 950 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 920 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 820 0 0 {name=M19 l=0.13u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 790 0 0 {name=l73 sig_type=std_logic lab=vddq}
C {lab_pin.sym} 580 820 0 0 {name=l74 sig_type=std_logic lab=pu_b}
C {lab_pin.sym} 620 850 0 0 {name=l75 sig_type=std_logic lab=pu_n}
C {lab_pin.sym} 620 820 0 0 {name=l76 sig_type=std_logic lab=vddq}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 920 0 0 {name=M20 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 890 0 0 {name=l77 sig_type=std_logic lab=pu_n}
C {lab_pin.sym} 580 920 0 0 {name=l78 sig_type=std_logic lab=pu_b}
C {lab_pin.sym} 620 950 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 920 0 0 {name=l80 sig_type=std_logic lab=vss}
T {1 and 0.5 um: the serializer's output sees one small inverter} -60 40 0 0 0.15 0.15 {}
T {2 um: x drives the two tapered chains} 140 230 0 0 0.15 0.15 {}
T {taper of 4 a stage (2.5, 10, 40 um PMOS) up to the gates of six pd legs and 10 fF of wire} -60 620 0 0 0.15 0.15 {}
T {taper of 4 a stage (5, 20, 80 um PMOS) up to the gates of four pu legs and 8 fF of wire} -60 1060 0 0 0.15 0.15 {}
