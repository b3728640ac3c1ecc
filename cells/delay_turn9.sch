v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=early3}
C {ipin.sym} -300 40 0 0 {name=p2 lab=early2}
C {ipin.sym} -300 80 0 0 {name=p3 lab=early1}
C {opin.sym} -300 120 0 0 {name=p4 lab=select}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vss}
T {Select of double cell 9: high (turn) while the coarse code (early3..early0) is at most 9} -300 -240 0 0 0 0.5 0.5 {}
T {A long foot NMOS makes it fall over 0.5 to 2 ns, so the short upward hazards of a multi-bit step} -300 -180 0 0 0 0.3 0.3 {}
T {move it by less than 0.4 V and never reach the pass threshold of delay_select.} -300 -150 0 0 0 0.3 0.3 {}
T {pull-down network} 0 -80 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=select}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=early3}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=n1}
C {lab_pin.sym} 180 0 0 1 {name=l6 sig_type=std_logic lab=early2}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=foot}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=n1}
C {lab_pin.sym} 380 0 0 1 {name=l10 sig_type=std_logic lab=early1}
C {lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=foot}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {widths grow with the stack depth so every network sinks alike through the foot} 0 60 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MF l=2.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l13 sig_type=std_logic lab=foot}
C {lab_pin.sym} 680 0 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {0.15/2 um foot: falls over 0.5 to 2 ns, ten times the length of a code hazard} 660 60 0 0 0 0.2 0.2 {}
T {pull-up network} 0 160 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l17 sig_type=std_logic lab=select}
C {lab_pin.sym} -20 240 0 1 {name=l18 sig_type=std_logic lab=early3}
C {lab_pin.sym} 20 270 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 240 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 240 0 0 {name=MP5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 210 0 0 {name=l21 sig_type=std_logic lab=p2}
C {lab_pin.sym} 180 240 0 1 {name=l22 sig_type=std_logic lab=early2}
C {lab_pin.sym} 220 270 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 240 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 240 0 0 {name=MP6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 210 0 0 {name=l25 sig_type=std_logic lab=select}
C {lab_pin.sym} 380 240 0 1 {name=l26 sig_type=std_logic lab=early1}
C {lab_pin.sym} 420 270 0 0 {name=l27 sig_type=std_logic lab=p2}
C {lab_pin.sym} 420 240 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {widths grow with the stack depth so the select rises within about 200 ps} 0 300 0 0 0 0.2 0.2 {}
