v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {opin.sym} -300 40 0 0 {name=p2 lab=out}
C {ipin.sym} -300 80 0 0 {name=p3 lab=code[2]}
C {ipin.sym} -300 120 0 0 {name=p4 lab=code[1]}
C {ipin.sym} -300 160 0 0 {name=p5 lab=code[0]}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vss}
T {Fine stage: two NANDs, binary switched loads on the node between them} -300 -240 0 0 0 0.5 0.5 {}
T {Each load is the far side of a transmission gate and the gate of a PMOS capacitor, so it is made of the same} -300 -180 0 0 0 0.3 0.3 {}
T {gates and junctions as the coarse cells' loads. LVS matches them device for device, with no estimated wire load.} -300 -165 0 0 0 0.3 0.3 {}
T {The first NAND is wider than a coarse NAND, sized so that the loaded node rises and falls alike.} -300 -150 0 0 0 0.3 0.3 {}
T {driver and output NANDs} 0 -80 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MAPA l=0.13u w=0.45u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MANA l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=mid}
C {lab_pin.sym} 380 0 0 1 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=a_mid}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MANB l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=a_mid}
C {lab_pin.sym} 580 0 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MBPA l=0.13u w=0.35u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 200 0 1 {name=l14 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 230 0 0 {name=l15 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 200 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MBNA l=0.13u w=0.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l17 sig_type=std_logic lab=out}
C {lab_pin.sym} 380 200 0 1 {name=l18 sig_type=std_logic lab=mid}
C {lab_pin.sym} 420 230 0 0 {name=l19 sig_type=std_logic lab=b_mid}
C {lab_pin.sym} 420 200 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MBNB l=0.13u w=0.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l21 sig_type=std_logic lab=b_mid}
C {lab_pin.sym} 580 200 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 230 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l24 sig_type=std_logic lab=vss}
T {code complements} 0 320 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MI0N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l25 sig_type=std_logic lab=code_b0}
C {lab_pin.sym} -20 400 0 1 {name=l26 sig_type=std_logic lab=code[0]}
C {lab_pin.sym} 20 430 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MI0P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 400 0 1 {name=l30 sig_type=std_logic lab=code[0]}
C {lab_pin.sym} 220 430 0 0 {name=l31 sig_type=std_logic lab=code_b0}
C {lab_pin.sym} 220 400 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MI1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l33 sig_type=std_logic lab=code_b1}
C {lab_pin.sym} 780 400 0 1 {name=l34 sig_type=std_logic lab=code[1]}
C {lab_pin.sym} 820 430 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 400 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=MI1P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 400 0 1 {name=l38 sig_type=std_logic lab=code[1]}
C {lab_pin.sym} 1020 430 0 0 {name=l39 sig_type=std_logic lab=code_b1}
C {lab_pin.sym} 1020 400 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MI2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l41 sig_type=std_logic lab=code_b2}
C {lab_pin.sym} 1580 400 0 1 {name=l42 sig_type=std_logic lab=code[2]}
C {lab_pin.sym} 1620 430 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 400 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=MI2P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 400 0 1 {name=l46 sig_type=std_logic lab=code[2]}
C {lab_pin.sym} 1820 430 0 0 {name=l47 sig_type=std_logic lab=code_b2}
C {lab_pin.sym} 1820 400 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {switches, weights 1, 2 and 4: 0.25 um fingers, each load end a strip end so its junction stays binary} 0 520 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MS0N l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l49 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 600 0 1 {name=l50 sig_type=std_logic lab=code[0]}
C {lab_pin.sym} 20 630 0 0 {name=l51 sig_type=std_logic lab=load0}
C {lab_pin.sym} 20 600 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MS0P l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l53 sig_type=std_logic lab=load0}
C {lab_pin.sym} 180 600 0 1 {name=l54 sig_type=std_logic lab=code_b0}
C {lab_pin.sym} 220 630 0 0 {name=l55 sig_type=std_logic lab=mid}
C {lab_pin.sym} 220 600 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MS1N l=0.13u w=0.25u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l65 sig_type=std_logic lab=mid}
C {lab_pin.sym} 780 600 0 1 {name=l66 sig_type=std_logic lab=code[1]}
C {lab_pin.sym} 820 630 0 0 {name=l67 sig_type=std_logic lab=load1}
C {lab_pin.sym} 820 600 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MS1P l=0.13u w=0.25u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l69 sig_type=std_logic lab=load1}
C {lab_pin.sym} 980 600 0 1 {name=l70 sig_type=std_logic lab=code_b1}
C {lab_pin.sym} 1020 630 0 0 {name=l71 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1020 600 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MS2N l=0.13u w=0.25u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l81 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1580 600 0 1 {name=l82 sig_type=std_logic lab=code[2]}
C {lab_pin.sym} 1620 630 0 0 {name=l83 sig_type=std_logic lab=load2}
C {lab_pin.sym} 1620 600 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=MS2P l=0.13u w=0.25u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l85 sig_type=std_logic lab=load2}
C {lab_pin.sym} 1780 600 0 1 {name=l86 sig_type=std_logic lab=code_b2}
C {lab_pin.sym} 1820 630 0 0 {name=l87 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1820 600 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {load capacitors: PMOS gates with source and drain on vdd, 0.24 um a finger, fingers 1, 2 and 4} 0 720 0 0 0 0.3 0.3 {}
T {0.24 um: the switches' junctions and the load wiring give most of the range, and the 0.15 um finger left the range 15 to 16 ps short of a coarse step at ss.} 0 740 0 0 0 0.2 0.2 {}
T {0.24 um adds about 6 ps of range at ss, which centres the boundary steps with mismatch in the 1 to 22 ps window. Wider fingers bring the lowest samples at ss and ff near 1 ps.} 0 748 0 0 0 0.2 0.2 {}
T {PMOS only: of the kit's MOS loads the PMOS gate tracks the corner best (range 1.41 times from tt to ss against 1.38 for NMOS)} 0 758 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MC0P l=0.13u w=0.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 800 0 1 {name=l105 sig_type=std_logic lab=load0}
C {lab_pin.sym} 220 830 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 800 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=MC1P l=0.13u w=0.48u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 800 0 1 {name=l113 sig_type=std_logic lab=load1}
C {lab_pin.sym} 1020 830 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 800 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 800 0 0 {name=MC2P l=0.13u w=0.96u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 800 0 1 {name=l121 sig_type=std_logic lab=load2}
C {lab_pin.sym} 1820 830 0 0 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 800 0 0 {name=l123 sig_type=std_logic lab=vdd}
