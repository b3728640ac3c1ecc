v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=a}
C {ipin.sym} -300 40 0 0 {name=p2 lab=eq4}
C {ipin.sym} -300 80 0 0 {name=p3 lab=eq3}
C {opin.sym} -300 120 0 0 {name=p4 lab=y}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vss}
T {Late copy of a fine code bit: follows the bit within about 0.4 ns, but stays high while a coarse step settles} -300 -300 0 0 0 0.5 0.5 {}
T {eq3 and eq4 (delay_settle) fall at once when c3 or c4 toggles and rise only after the turn selects have moved and the} -300 -240 0 0 0 0.3 0.3 {}
T {edges that turned before the move have passed the fine stage, so a boundary step passes through the larger fine code.} -300 -225 0 0 0 0.3 0.3 {}
T {first stage} 0 -100 0 0 0 0.3 0.3 {}
T {output NAND drives both chains' fine stages and 4 fF of wire} 0 200 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=yb}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {0.6 um: yb falls within a gate delay, so a rising bit reaches the fine stage at once} 0 60 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP1 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 0 0 1 {name=l6 sig_type=std_logic lab=a}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=yb}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {0.15/0.2 um: yb rises about 0.35 ns late at ss, after eq3 or eq4 has fallen on a boundary step} 300 60 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MYN1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l9 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 300 0 1 {name=l10 sig_type=std_logic lab=yb}
C {lab_pin.sym} 20 330 0 0 {name=l11 sig_type=std_logic lab=stack1}
C {lab_pin.sym} 20 300 0 0 {name=l12 sig_type=std_logic lab=vss}
T {1.2 um stack of three: y falls within about 60 ps of the last input} 0 360 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MYN2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l13 sig_type=std_logic lab=stack1}
C {lab_pin.sym} 280 300 0 1 {name=l14 sig_type=std_logic lab=eq3}
C {lab_pin.sym} 320 330 0 0 {name=l15 sig_type=std_logic lab=stack2}
C {lab_pin.sym} 320 300 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MYN3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l17 sig_type=std_logic lab=stack2}
C {lab_pin.sym} 580 300 0 1 {name=l18 sig_type=std_logic lab=eq4}
C {lab_pin.sym} 620 330 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MYP1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 500 0 1 {name=l22 sig_type=std_logic lab=yb}
C {lab_pin.sym} 20 530 0 0 {name=l23 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 500 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {1.0 um: y rises within about 60 ps when any input falls} 0 560 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=MYP2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 500 0 1 {name=l26 sig_type=std_logic lab=eq3}
C {lab_pin.sym} 320 530 0 0 {name=l27 sig_type=std_logic lab=y}
C {lab_pin.sym} 320 500 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MYP3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 500 0 1 {name=l30 sig_type=std_logic lab=eq4}
C {lab_pin.sym} 620 530 0 0 {name=l31 sig_type=std_logic lab=y}
C {lab_pin.sym} 620 500 0 0 {name=l32 sig_type=std_logic lab=vdd}
