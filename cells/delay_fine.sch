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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPI l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l9 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 230 0 0 {name=l10 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 200 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 200 0 0 {name=MNI l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 170 0 0 {name=l12 sig_type=std_logic lab=mid}
C {lab_pin.sym} 220 200 0 0 {name=l13 sig_type=std_logic lab=in}
C {lab_pin.sym} 260 230 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 200 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 200 0 0 {name=MPO l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 170 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 200 0 0 {name=l17 sig_type=std_logic lab=mid}
C {lab_pin.sym} 500 230 0 0 {name=l18 sig_type=std_logic lab=out}
C {lab_pin.sym} 500 200 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 0 {name=MNO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 0 {name=l20 sig_type=std_logic lab=out}
C {lab_pin.sym} 700 200 0 0 {name=l21 sig_type=std_logic lab=mid}
C {lab_pin.sym} 740 230 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 200 0 0 {name=l23 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 200 0 0 {name=MPC0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 170 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 200 0 0 {name=l25 sig_type=std_logic lab=code[0]}
C {lab_pin.sym} 980 230 0 0 {name=l26 sig_type=std_logic lab=code_b0}
C {lab_pin.sym} 980 200 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MNC0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l28 sig_type=std_logic lab=code_b0}
C {lab_pin.sym} 1180 200 0 0 {name=l29 sig_type=std_logic lab=code[0]}
C {lab_pin.sym} 1220 230 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 200 0 0 {name=MSN0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 170 0 0 {name=l32 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1420 200 0 0 {name=l33 sig_type=std_logic lab=code[0]}
C {lab_pin.sym} 1460 230 0 0 {name=l34 sig_type=std_logic lab=load0}
C {lab_pin.sym} 1460 200 0 0 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 200 0 0 {name=MSP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 170 0 0 {name=l36 sig_type=std_logic lab=load0}
C {lab_pin.sym} 1660 200 0 0 {name=l37 sig_type=std_logic lab=code_b0}
C {lab_pin.sym} 1700 230 0 0 {name=l38 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1700 200 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MCN0 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 440 0 0 {name=l41 sig_type=std_logic lab=load0}
C {lab_pin.sym} 20 470 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 440 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 440 0 0 {name=MCP0 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 410 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 440 0 0 {name=l45 sig_type=std_logic lab=load0}
C {lab_pin.sym} 260 470 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 440 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 440 0 0 {name=MPC1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 410 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 440 0 0 {name=l49 sig_type=std_logic lab=code[1]}
C {lab_pin.sym} 500 470 0 0 {name=l50 sig_type=std_logic lab=code_b1}
C {lab_pin.sym} 500 440 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 440 0 0 {name=MNC1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 410 0 0 {name=l52 sig_type=std_logic lab=code_b1}
C {lab_pin.sym} 700 440 0 0 {name=l53 sig_type=std_logic lab=code[1]}
C {lab_pin.sym} 740 470 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 440 0 0 {name=l55 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 440 0 0 {name=MSN1 l=0.13u w=0.6u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 410 0 0 {name=l56 sig_type=std_logic lab=mid}
C {lab_pin.sym} 940 440 0 0 {name=l57 sig_type=std_logic lab=code[1]}
C {lab_pin.sym} 980 470 0 0 {name=l58 sig_type=std_logic lab=load1}
C {lab_pin.sym} 980 440 0 0 {name=l59 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 440 0 0 {name=MSP1 l=0.13u w=0.6u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 410 0 0 {name=l60 sig_type=std_logic lab=load1}
C {lab_pin.sym} 1180 440 0 0 {name=l61 sig_type=std_logic lab=code_b1}
C {lab_pin.sym} 1220 470 0 0 {name=l62 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1220 440 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 440 0 0 {name=MCN1 l=0.13u w=0.7u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 410 0 0 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 440 0 0 {name=l65 sig_type=std_logic lab=load1}
C {lab_pin.sym} 1460 470 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 440 0 0 {name=l67 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 440 0 0 {name=MCP1 l=0.13u w=0.7u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 410 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 440 0 0 {name=l69 sig_type=std_logic lab=load1}
C {lab_pin.sym} 1700 470 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 440 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 680 0 0 {name=MPC2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 650 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 680 0 0 {name=l73 sig_type=std_logic lab=code[2]}
C {lab_pin.sym} 20 710 0 0 {name=l74 sig_type=std_logic lab=code_b2}
C {lab_pin.sym} 20 680 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 680 0 0 {name=MNC2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 650 0 0 {name=l76 sig_type=std_logic lab=code_b2}
C {lab_pin.sym} 220 680 0 0 {name=l77 sig_type=std_logic lab=code[2]}
C {lab_pin.sym} 260 710 0 0 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 680 0 0 {name=l79 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 680 0 0 {name=MSN2 l=0.13u w=0.6u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 650 0 0 {name=l80 sig_type=std_logic lab=mid}
C {lab_pin.sym} 460 680 0 0 {name=l81 sig_type=std_logic lab=code[2]}
C {lab_pin.sym} 500 710 0 0 {name=l82 sig_type=std_logic lab=load2}
C {lab_pin.sym} 500 680 0 0 {name=l83 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 680 0 0 {name=MSP2 l=0.13u w=0.6u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 650 0 0 {name=l84 sig_type=std_logic lab=load2}
C {lab_pin.sym} 700 680 0 0 {name=l85 sig_type=std_logic lab=code_b2}
C {lab_pin.sym} 740 710 0 0 {name=l86 sig_type=std_logic lab=mid}
C {lab_pin.sym} 740 680 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 680 0 0 {name=MCN2 l=0.13u w=0.7u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 650 0 0 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 680 0 0 {name=l89 sig_type=std_logic lab=load2}
C {lab_pin.sym} 980 710 0 0 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 680 0 0 {name=l91 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 680 0 0 {name=MCP2 l=0.13u w=0.7u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 650 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 680 0 0 {name=l93 sig_type=std_logic lab=load2}
C {lab_pin.sym} 1220 710 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 680 0 0 {name=l95 sig_type=std_logic lab=vdd}
