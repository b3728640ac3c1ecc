v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 100 0 0 {name=p_1 lab=zq}
C {ipin.sym} -200 140 0 0 {name=p_2 lab=replica}
C {ipin.sym} -200 180 0 0 {name=p_3 lab=select}
C {ipin.sym} -200 220 0 0 {name=p_4 lab=ref_in}
C {opin.sym} -200 260 0 0 {name=p_5 lab=sense}
C {opin.sym} -200 300 0 0 {name=p_6 lab=ref}
C {iopin.sym} -200 340 0 0 {name=p_7 lab=vdd}
C {iopin.sym} -200 380 0 0 {name=p_8 lab=vss}
T {Comparator input select: the ZQ pad with select low, the pull-down replica node with select high} 100 40 0 0 0.2 0.2 {}
T {Same switch size as the input swap, for the same reason.} 100 70 0 0 0.2 0.2 {}
T {select complement, minimum size because select is static through a search} 100 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 200 0 0 {name=l2 sig_type=std_logic lab=select}
C {lab_pin.sym} 220 230 0 1 {name=l3 sig_type=std_logic lab=select_b}
C {lab_pin.sym} 220 200 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 200 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 170 0 1 {name=l5 sig_type=std_logic lab=select_b}
C {lab_pin.sym} 440 200 0 0 {name=l6 sig_type=std_logic lab=select}
C {lab_pin.sym} 480 230 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {pad switch} 100 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 420 0 0 {name=MZN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 390 0 1 {name=l9 sig_type=std_logic lab=zq}
C {lab_pin.sym} 180 420 0 0 {name=l10 sig_type=std_logic lab=select_b}
C {lab_pin.sym} 220 450 0 1 {name=l11 sig_type=std_logic lab=sense}
C {lab_pin.sym} 220 420 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 420 0 0 {name=MZP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 390 0 1 {name=l13 sig_type=std_logic lab=zq}
C {lab_pin.sym} 440 420 0 0 {name=l14 sig_type=std_logic lab=select}
C {lab_pin.sym} 480 450 0 1 {name=l15 sig_type=std_logic lab=sense}
C {lab_pin.sym} 480 420 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {replica switch} 100 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 640 0 0 {name=MRN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 610 0 1 {name=l17 sig_type=std_logic lab=replica}
C {lab_pin.sym} 180 640 0 0 {name=l18 sig_type=std_logic lab=select}
C {lab_pin.sym} 220 670 0 1 {name=l19 sig_type=std_logic lab=sense}
C {lab_pin.sym} 220 640 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 640 0 0 {name=MRP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 610 0 1 {name=l21 sig_type=std_logic lab=replica}
C {lab_pin.sym} 440 640 0 0 {name=l22 sig_type=std_logic lab=select_b}
C {lab_pin.sym} 480 670 0 1 {name=l23 sig_type=std_logic lab=sense}
C {lab_pin.sym} 480 640 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {reference switch, always on, so the reference reaches the swap through the same switch as the sense node} 100 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 860 0 0 {name=MFN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 830 0 1 {name=l25 sig_type=std_logic lab=ref_in}
C {lab_pin.sym} 180 860 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 890 0 1 {name=l27 sig_type=std_logic lab=ref}
C {lab_pin.sym} 220 860 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 860 0 0 {name=MFP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 830 0 1 {name=l29 sig_type=std_logic lab=ref_in}
C {lab_pin.sym} 440 860 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 890 0 1 {name=l31 sig_type=std_logic lab=ref}
C {lab_pin.sym} 480 860 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 200 1060 0 0 {name=CWS model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 1030 0 1 {name=l33 sig_type=std_logic lab=sense}
C {lab_pin.sym} 200 1090 0 1 {name=l34 sig_type=std_logic lab=vss}
T {20 um to the input swap} 140 1105 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 460 1060 0 0 {name=CWR model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 460 1030 0 1 {name=l35 sig_type=std_logic lab=ref}
C {lab_pin.sym} 460 1090 0 1 {name=l36 sig_type=std_logic lab=vss}
T {20 um to the input swap} 400 1105 0 0 0.2 0.2 {}
