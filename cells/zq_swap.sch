v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 100 0 0 {name=p_1 lab=a}
C {ipin.sym} -200 140 0 0 {name=p_2 lab=b}
C {ipin.sym} -200 180 0 0 {name=p_3 lab=swap}
C {opin.sym} -200 220 0 0 {name=p_4 lab=p}
C {opin.sym} -200 260 0 0 {name=p_5 lab=n}
C {iopin.sym} -200 300 0 0 {name=p_6 lab=vdd}
C {iopin.sym} -200 340 0 0 {name=p_7 lab=vss}
T {Input swap for offset cancelling: a to p and b to n with swap low, crossed with swap high} 100 40 0 0 0.2 0.2 {}
T {All eight switches are one size, so both paths load the slicer alike. They pass a DC level to a gate,} 100 70 0 0 0.2 0.2 {}
T {so their on-resistance only sets how fast kickback settles (under 100 ps at the slow corner).} 100 90 0 0 0.2 0.2 {}
T {swap complement, minimum size because swap is static through a pass} 100 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 200 0 0 {name=l2 sig_type=std_logic lab=swap}
C {lab_pin.sym} 220 230 0 1 {name=l3 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} 220 200 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 200 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 170 0 1 {name=l5 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} 440 200 0 0 {name=l6 sig_type=std_logic lab=swap}
C {lab_pin.sym} 480 230 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {straight switches, on with swap low} 100 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 420 0 0 {name=MAPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 390 0 1 {name=l9 sig_type=std_logic lab=a}
C {lab_pin.sym} 180 420 0 0 {name=l10 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} 220 450 0 1 {name=l11 sig_type=std_logic lab=p}
C {lab_pin.sym} 220 420 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 420 0 0 {name=MAPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 390 0 1 {name=l13 sig_type=std_logic lab=a}
C {lab_pin.sym} 440 420 0 0 {name=l14 sig_type=std_logic lab=swap}
C {lab_pin.sym} 480 450 0 1 {name=l15 sig_type=std_logic lab=p}
C {lab_pin.sym} 480 420 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 420 0 0 {name=MBNN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 390 0 1 {name=l17 sig_type=std_logic lab=b}
C {lab_pin.sym} 700 420 0 0 {name=l18 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} 740 450 0 1 {name=l19 sig_type=std_logic lab=n}
C {lab_pin.sym} 740 420 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 420 0 0 {name=MBNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 390 0 1 {name=l21 sig_type=std_logic lab=b}
C {lab_pin.sym} 960 420 0 0 {name=l22 sig_type=std_logic lab=swap}
C {lab_pin.sym} 1000 450 0 1 {name=l23 sig_type=std_logic lab=n}
C {lab_pin.sym} 1000 420 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {crossed switches, on with swap high} 100 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 640 0 0 {name=MANN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 610 0 1 {name=l25 sig_type=std_logic lab=a}
C {lab_pin.sym} 180 640 0 0 {name=l26 sig_type=std_logic lab=swap}
C {lab_pin.sym} 220 670 0 1 {name=l27 sig_type=std_logic lab=n}
C {lab_pin.sym} 220 640 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 640 0 0 {name=MANP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 610 0 1 {name=l29 sig_type=std_logic lab=a}
C {lab_pin.sym} 440 640 0 0 {name=l30 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} 480 670 0 1 {name=l31 sig_type=std_logic lab=n}
C {lab_pin.sym} 480 640 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 640 0 0 {name=MBPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 610 0 1 {name=l33 sig_type=std_logic lab=b}
C {lab_pin.sym} 700 640 0 0 {name=l34 sig_type=std_logic lab=swap}
C {lab_pin.sym} 740 670 0 1 {name=l35 sig_type=std_logic lab=p}
C {lab_pin.sym} 740 640 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 640 0 0 {name=MBPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 610 0 1 {name=l37 sig_type=std_logic lab=b}
C {lab_pin.sym} 960 640 0 0 {name=l38 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} 1000 670 0 1 {name=l39 sig_type=std_logic lab=p}
C {lab_pin.sym} 1000 640 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 200 860 0 0 {name=CWP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 830 0 1 {name=l41 sig_type=std_logic lab=p}
C {lab_pin.sym} 200 890 0 1 {name=l42 sig_type=std_logic lab=vss}
T {20 um to the slicer} 140 905 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 460 860 0 0 {name=CWN model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 460 830 0 1 {name=l43 sig_type=std_logic lab=n}
C {lab_pin.sym} 460 890 0 1 {name=l44 sig_type=std_logic lab=vss}
T {20 um} 400 905 0 0 0.2 0.2 {}
T {Input capacitors, MIM 8 um x 8 um (about 100 fF) on each slicer input. They hold the kickback of a decision} 100 960 0 0 0.2 0.2 {}
T {to a common-mode step, so that the unequal source impedances of the pad and the divider cannot turn it into an offset.} 100 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1080 0 0 {name=CP model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1050 0 1 {name=l45 sig_type=std_logic lab=p}
C {lab_pin.sym} 200 1110 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 460 1080 0 0 {name=CN model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 1050 0 1 {name=l47 sig_type=std_logic lab=n}
C {lab_pin.sym} 460 1110 0 1 {name=l48 sig_type=std_logic lab=vss}
