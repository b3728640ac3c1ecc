v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {opin.sym} -300 40 0 0 {name=p2 lab=next}
C {ipin.sym} -300 80 0 0 {name=p3 lab=back_in}
C {opin.sym} -300 120 0 0 {name=p4 lab=back_out}
C {ipin.sym} -300 160 0 0 {name=p5 lab=sel}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vss}
T {sel high passes back_in and low turns in around. The enables never overlap, and the hold between them must outlast one coarse step.} -300 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPF l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l9 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 230 0 0 {name=l10 sig_type=std_logic lab=next}
C {lab_pin.sym} 20 200 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 200 0 0 {name=MNF l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 170 0 0 {name=l12 sig_type=std_logic lab=next}
C {lab_pin.sym} 220 200 0 0 {name=l13 sig_type=std_logic lab=in}
C {lab_pin.sym} 260 230 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 200 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 200 0 0 {name=MPA1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 170 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 200 0 0 {name=l17 sig_type=std_logic lab=in}
C {lab_pin.sym} 500 230 0 0 {name=l18 sig_type=std_logic lab=A_p}
C {lab_pin.sym} 500 200 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 200 0 0 {name=MPA2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 0 {name=l20 sig_type=std_logic lab=A_p}
C {lab_pin.sym} 700 200 0 0 {name=l21 sig_type=std_logic lab=turn_b}
C {lab_pin.sym} 740 230 0 0 {name=l22 sig_type=std_logic lab=back_out}
C {lab_pin.sym} 740 200 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 200 0 0 {name=MNA2 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 170 0 0 {name=l24 sig_type=std_logic lab=back_out}
C {lab_pin.sym} 940 200 0 0 {name=l25 sig_type=std_logic lab=turn}
C {lab_pin.sym} 980 230 0 0 {name=l26 sig_type=std_logic lab=A_n}
C {lab_pin.sym} 980 200 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MNA1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l28 sig_type=std_logic lab=A_n}
C {lab_pin.sym} 1180 200 0 0 {name=l29 sig_type=std_logic lab=in}
C {lab_pin.sym} 1220 230 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 200 0 0 {name=MPB1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 170 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 200 0 0 {name=l33 sig_type=std_logic lab=back_in}
C {lab_pin.sym} 1460 230 0 0 {name=l34 sig_type=std_logic lab=B_p}
C {lab_pin.sym} 1460 200 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 200 0 0 {name=MPB2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 170 0 0 {name=l36 sig_type=std_logic lab=B_p}
C {lab_pin.sym} 1660 200 0 0 {name=l37 sig_type=std_logic lab=pass_b}
C {lab_pin.sym} 1700 230 0 0 {name=l38 sig_type=std_logic lab=back_out}
C {lab_pin.sym} 1700 200 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MNB2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l40 sig_type=std_logic lab=back_out}
C {lab_pin.sym} -20 440 0 0 {name=l41 sig_type=std_logic lab=pass}
C {lab_pin.sym} 20 470 0 0 {name=l42 sig_type=std_logic lab=B_n}
C {lab_pin.sym} 20 440 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 440 0 0 {name=MNB1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 410 0 0 {name=l44 sig_type=std_logic lab=B_n}
C {lab_pin.sym} 220 440 0 0 {name=l45 sig_type=std_logic lab=back_in}
C {lab_pin.sym} 260 470 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 440 0 0 {name=l47 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 440 0 0 {name=MPD1 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 410 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 440 0 0 {name=l49 sig_type=std_logic lab=sel}
C {lab_pin.sym} 500 470 0 0 {name=l50 sig_type=std_logic lab=sel_1}
C {lab_pin.sym} 500 440 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 440 0 0 {name=MND1 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 410 0 0 {name=l52 sig_type=std_logic lab=sel_1}
C {lab_pin.sym} 700 440 0 0 {name=l53 sig_type=std_logic lab=sel}
C {lab_pin.sym} 740 470 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 440 0 0 {name=l55 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 440 0 0 {name=MPD2 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 410 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 440 0 0 {name=l57 sig_type=std_logic lab=sel_1}
C {lab_pin.sym} 980 470 0 0 {name=l58 sig_type=std_logic lab=sel_2}
C {lab_pin.sym} 980 440 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 440 0 0 {name=MND2 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 410 0 0 {name=l60 sig_type=std_logic lab=sel_2}
C {lab_pin.sym} 1180 440 0 0 {name=l61 sig_type=std_logic lab=sel_1}
C {lab_pin.sym} 1220 470 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 440 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 440 0 0 {name=MPD3 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 410 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 440 0 0 {name=l65 sig_type=std_logic lab=sel_2}
C {lab_pin.sym} 1460 470 0 0 {name=l66 sig_type=std_logic lab=sel_3}
C {lab_pin.sym} 1460 440 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 440 0 0 {name=MND3 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 410 0 0 {name=l68 sig_type=std_logic lab=sel_3}
C {lab_pin.sym} 1660 440 0 0 {name=l69 sig_type=std_logic lab=sel_2}
C {lab_pin.sym} 1700 470 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 440 0 0 {name=l71 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 680 0 0 {name=MPD4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 650 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 680 0 0 {name=l73 sig_type=std_logic lab=sel_3}
C {lab_pin.sym} 20 710 0 0 {name=l74 sig_type=std_logic lab=sel_4}
C {lab_pin.sym} 20 680 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 680 0 0 {name=MND4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 650 0 0 {name=l76 sig_type=std_logic lab=sel_4}
C {lab_pin.sym} 220 680 0 0 {name=l77 sig_type=std_logic lab=sel_3}
C {lab_pin.sym} 260 710 0 0 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 680 0 0 {name=l79 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 680 0 0 {name=MPN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 650 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 680 0 0 {name=l81 sig_type=std_logic lab=sel}
C {lab_pin.sym} 500 710 0 0 {name=l82 sig_type=std_logic lab=pass_b}
C {lab_pin.sym} 500 680 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 680 0 0 {name=MPN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 650 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 680 0 0 {name=l85 sig_type=std_logic lab=sel_4}
C {lab_pin.sym} 740 710 0 0 {name=l86 sig_type=std_logic lab=pass_b}
C {lab_pin.sym} 740 680 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 680 0 0 {name=MNN1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 650 0 0 {name=l88 sig_type=std_logic lab=pass_b}
C {lab_pin.sym} 940 680 0 0 {name=l89 sig_type=std_logic lab=sel}
C {lab_pin.sym} 980 710 0 0 {name=l90 sig_type=std_logic lab=nand_n}
C {lab_pin.sym} 980 680 0 0 {name=l91 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 680 0 0 {name=MNN2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 650 0 0 {name=l92 sig_type=std_logic lab=nand_n}
C {lab_pin.sym} 1180 680 0 0 {name=l93 sig_type=std_logic lab=sel_4}
C {lab_pin.sym} 1220 710 0 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 680 0 0 {name=l95 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 680 0 0 {name=MPE1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 650 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 680 0 0 {name=l97 sig_type=std_logic lab=pass_b}
C {lab_pin.sym} 1460 710 0 0 {name=l98 sig_type=std_logic lab=pass}
C {lab_pin.sym} 1460 680 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 680 0 0 {name=MNE1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 650 0 0 {name=l100 sig_type=std_logic lab=pass}
C {lab_pin.sym} 1660 680 0 0 {name=l101 sig_type=std_logic lab=pass_b}
C {lab_pin.sym} 1700 710 0 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 680 0 0 {name=l103 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 920 0 0 {name=MPR1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 890 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 920 0 0 {name=l105 sig_type=std_logic lab=sel}
C {lab_pin.sym} 20 950 0 0 {name=l106 sig_type=std_logic lab=nor_p}
C {lab_pin.sym} 20 920 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 920 0 0 {name=MPR2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 890 0 0 {name=l108 sig_type=std_logic lab=nor_p}
C {lab_pin.sym} 220 920 0 0 {name=l109 sig_type=std_logic lab=sel_4}
C {lab_pin.sym} 260 950 0 0 {name=l110 sig_type=std_logic lab=turn}
C {lab_pin.sym} 260 920 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 920 0 0 {name=MNR1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 890 0 0 {name=l112 sig_type=std_logic lab=turn}
C {lab_pin.sym} 460 920 0 0 {name=l113 sig_type=std_logic lab=sel}
C {lab_pin.sym} 500 950 0 0 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 920 0 0 {name=l115 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 920 0 0 {name=MNR2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 890 0 0 {name=l116 sig_type=std_logic lab=turn}
C {lab_pin.sym} 700 920 0 0 {name=l117 sig_type=std_logic lab=sel_4}
C {lab_pin.sym} 740 950 0 0 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 920 0 0 {name=l119 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 920 0 0 {name=MPE2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 890 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 920 0 0 {name=l121 sig_type=std_logic lab=turn}
C {lab_pin.sym} 980 950 0 0 {name=l122 sig_type=std_logic lab=turn_b}
C {lab_pin.sym} 980 920 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 920 0 0 {name=MNE2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 890 0 0 {name=l124 sig_type=std_logic lab=turn_b}
C {lab_pin.sym} 1180 920 0 0 {name=l125 sig_type=std_logic lab=turn}
C {lab_pin.sym} 1220 950 0 0 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 920 0 0 {name=l127 sig_type=std_logic lab=vss}
