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
C {ipin.sym} -300 160 0 0 {name=p5 lab=pass}
C {ipin.sym} -300 200 0 0 {name=p6 lab=turn}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 280 0 0 {name=p8 lab=vss}
T {Coarse cell: forward pair of inverters, turn gate and return pair of NANDs} -300 -240 0 0 0 0.5 0.5 {}
T {pass and turn are never both low. Both high for a moment is the safe overlap while the turn point moves.} -300 -180 0 0 0 0.3 0.3 {}
T {Every signal enters the upper NMOS, so the two gates of each pair match and the edges stay equal.} -300 -150 0 0 0 0.3 0.3 {}
T {A PMOS on a static select only holds its node high, so it is minimum size to keep the node light.} -300 -120 0 0 0 0.3 0.3 {}
T {Each NAND has two NMOS stacks on one strip (vss, B, mid, A, out, A, mid, B, vss), both mid nodes bare diffusion with no contact or wire. Fingers are 0.5 um (NMOS) and 0.44 um (PMOS), 2.5 times the first cell's, so the cell's fixed wiring (7.6 fF) costs less of the step: extracted at ss the steps fell from 139.0 / 146.6 to 103.4 / 111.5 ps.} -300 -90 0 0 0 0.3 0.3 {}
T {forward pair, always passing so that back_in is a live copy of in whenever pass rises} 0 -80 0 0 0 0.3 0.3 {}
T {inverters: a tied-high series NMOS only added delay and input load. One NMOS finger against two PMOS fingers keeps rising and falling edges close (19 ps apart by code 16 at ss); two NMOS fingers made them 33 ps apart at the narrower size.} 0 -50 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MF1PA l=0.13u w=0.88u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=forward}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MF1NA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=forward}
C {lab_pin.sym} 380 0 0 1 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MF2PA l=0.13u w=0.88u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 200 0 1 {name=l14 sig_type=std_logic lab=forward}
C {lab_pin.sym} 20 230 0 0 {name=l15 sig_type=std_logic lab=next}
C {lab_pin.sym} 20 200 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MF2NA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l17 sig_type=std_logic lab=next}
C {lab_pin.sym} 380 200 0 1 {name=l18 sig_type=std_logic lab=forward}
C {lab_pin.sym} 420 230 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l20 sig_type=std_logic lab=vss}
T {turn gate} 0 320 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MTPA l=0.13u w=0.88u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 400 0 1 {name=l26 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 430 0 0 {name=l27 sig_type=std_logic lab=turned}
C {lab_pin.sym} 20 400 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MTPB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 400 0 1 {name=l30 sig_type=std_logic lab=turn}
C {lab_pin.sym} 220 430 0 0 {name=l31 sig_type=std_logic lab=turned}
C {lab_pin.sym} 220 400 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MTNA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l33 sig_type=std_logic lab=turned}
C {lab_pin.sym} 380 400 0 1 {name=l34 sig_type=std_logic lab=in}
C {lab_pin.sym} 420 430 0 0 {name=l35 sig_type=std_logic lab=t_mid}
C {lab_pin.sym} 420 400 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MTNB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l37 sig_type=std_logic lab=t_mid}
C {lab_pin.sym} 580 400 0 1 {name=l38 sig_type=std_logic lab=turn}
C {lab_pin.sym} 620 430 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l40 sig_type=std_logic lab=vss}
T {return pair, pass low blocks back_in} 0 520 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MR1PA l=0.13u w=0.88u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 600 0 1 {name=l42 sig_type=std_logic lab=back_in}
C {lab_pin.sym} 20 630 0 0 {name=l43 sig_type=std_logic lab=returned}
C {lab_pin.sym} 20 600 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MR1PB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 600 0 1 {name=l46 sig_type=std_logic lab=pass}
C {lab_pin.sym} 220 630 0 0 {name=l47 sig_type=std_logic lab=returned}
C {lab_pin.sym} 220 600 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MR1NA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l49 sig_type=std_logic lab=returned}
C {lab_pin.sym} 380 600 0 1 {name=l50 sig_type=std_logic lab=back_in}
C {lab_pin.sym} 420 630 0 0 {name=l51 sig_type=std_logic lab=r1_mid}
C {lab_pin.sym} 420 600 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MR1NB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l53 sig_type=std_logic lab=r1_mid}
C {lab_pin.sym} 580 600 0 1 {name=l54 sig_type=std_logic lab=pass}
C {lab_pin.sym} 620 630 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MR2PA l=0.13u w=0.88u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 800 0 1 {name=l58 sig_type=std_logic lab=returned}
C {lab_pin.sym} 20 830 0 0 {name=l59 sig_type=std_logic lab=back_out}
C {lab_pin.sym} 20 800 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MR2PB l=0.13u w=0.88u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 800 0 1 {name=l62 sig_type=std_logic lab=turned}
C {lab_pin.sym} 220 830 0 0 {name=l63 sig_type=std_logic lab=back_out}
C {lab_pin.sym} 220 800 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MR2NA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l65 sig_type=std_logic lab=back_out}
C {lab_pin.sym} 380 800 0 1 {name=l66 sig_type=std_logic lab=returned}
C {lab_pin.sym} 420 830 0 0 {name=l67 sig_type=std_logic lab=r2_mid}
C {lab_pin.sym} 420 800 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MR2NB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l69 sig_type=std_logic lab=r2_mid}
C {lab_pin.sym} 580 800 0 1 {name=l70 sig_type=std_logic lab=turned}
C {lab_pin.sym} 620 830 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l72 sig_type=std_logic lab=vss}
T {second stack of each NAND, on the same strip as the first, its own bare mid node} 800 -80 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MTNA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l133 sig_type=std_logic lab=turned}
C {lab_pin.sym} 780 400 0 1 {name=l134 sig_type=std_logic lab=in}
C {lab_pin.sym} 820 430 0 0 {name=l135 sig_type=std_logic lab=t_mid2}
C {lab_pin.sym} 820 400 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MTNB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l137 sig_type=std_logic lab=t_mid2}
C {lab_pin.sym} 980 400 0 1 {name=l138 sig_type=std_logic lab=turn}
C {lab_pin.sym} 1020 430 0 0 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 400 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MR1NA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l149 sig_type=std_logic lab=returned}
C {lab_pin.sym} 780 600 0 1 {name=l150 sig_type=std_logic lab=back_in}
C {lab_pin.sym} 820 630 0 0 {name=l151 sig_type=std_logic lab=r1_mid2}
C {lab_pin.sym} 820 600 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MR1NB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l153 sig_type=std_logic lab=r1_mid2}
C {lab_pin.sym} 980 600 0 1 {name=l154 sig_type=std_logic lab=pass}
C {lab_pin.sym} 1020 630 0 0 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 600 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MR2NA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l165 sig_type=std_logic lab=back_out}
C {lab_pin.sym} 780 800 0 1 {name=l166 sig_type=std_logic lab=returned}
C {lab_pin.sym} 820 830 0 0 {name=l167 sig_type=std_logic lab=r2_mid2}
C {lab_pin.sym} 820 800 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MR2NB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l169 sig_type=std_logic lab=r2_mid2}
C {lab_pin.sym} 980 800 0 1 {name=l170 sig_type=std_logic lab=turned}
C {lab_pin.sym} 1020 830 0 0 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 800 0 0 {name=l172 sig_type=std_logic lab=vss}
