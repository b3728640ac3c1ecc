v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=strobe}
C {ipin.sym} -200 40 0 0 {name=p2 lab=enable}
C {opin.sym} -200 80 0 0 {name=p3 lab=gated}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vss}
T {DQS gate} -200 -200 0 0 0.5 0.5 {}
T {The enable latch is open only while the strobe is low, so enable opens or closes the gate only between pulses.} -200 -140 0 0 0.25 0.25 {}
T {strobe inverter} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=strobe_b}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 30 0 0 {name=l5 sig_type=std_logic lab=strobe_b}
C {lab_pin.sym} 140 0 0 1 {name=l6 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 180 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {latch input, open while strobe low} 0 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l9 sig_type=std_logic lab=xp1}
C {lab_pin.sym} -20 200 0 1 {name=l10 sig_type=std_logic lab=enable}
C {lab_pin.sym} 20 170 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 200 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 230 0 0 {name=l13 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 140 200 0 1 {name=l14 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 180 170 0 0 {name=l15 sig_type=std_logic lab=xp1}
C {lab_pin.sym} 180 200 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 170 0 0 {name=l17 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 300 200 0 1 {name=l18 sig_type=std_logic lab=strobe_b}
C {lab_pin.sym} 340 230 0 0 {name=l19 sig_type=std_logic lab=xn1}
C {lab_pin.sym} 340 200 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 200 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 170 0 0 {name=l21 sig_type=std_logic lab=xn1}
C {lab_pin.sym} 460 200 0 1 {name=l22 sig_type=std_logic lab=enable}
C {lab_pin.sym} 500 230 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 200 0 0 {name=l24 sig_type=std_logic lab=vss}
T {latch keeper, on while strobe high} 0 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l25 sig_type=std_logic lab=xp2}
C {lab_pin.sym} -20 400 0 1 {name=l26 sig_type=std_logic lab=hold}
C {lab_pin.sym} 20 370 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 400 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 430 0 0 {name=l29 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 140 400 0 1 {name=l30 sig_type=std_logic lab=strobe_b}
C {lab_pin.sym} 180 370 0 0 {name=l31 sig_type=std_logic lab=xp2}
C {lab_pin.sym} 180 400 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 400 0 0 {name=M9 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 370 0 0 {name=l33 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 300 400 0 1 {name=l34 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 340 430 0 0 {name=l35 sig_type=std_logic lab=xn2}
C {lab_pin.sym} 340 400 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 400 0 0 {name=M10 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 370 0 0 {name=l37 sig_type=std_logic lab=xn2}
C {lab_pin.sym} 460 400 0 1 {name=l38 sig_type=std_logic lab=hold}
C {lab_pin.sym} 500 430 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 400 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 400 0 0 {name=M11 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 370 0 0 {name=l41 sig_type=std_logic lab=hold}
C {lab_pin.sym} 620 400 0 1 {name=l42 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 660 430 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 400 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=M12 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 430 0 0 {name=l45 sig_type=std_logic lab=hold}
C {lab_pin.sym} 780 400 0 1 {name=l46 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 820 370 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 400 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {strobe AND latched enable} 0 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M13 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l49 sig_type=std_logic lab=gated_b}
C {lab_pin.sym} -20 600 0 1 {name=l50 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 20 630 0 0 {name=l51 sig_type=std_logic lab=xn3}
C {lab_pin.sym} 20 600 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 600 0 0 {name=M14 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 570 0 0 {name=l53 sig_type=std_logic lab=xn3}
C {lab_pin.sym} 140 600 0 1 {name=l54 sig_type=std_logic lab=hold}
C {lab_pin.sym} 180 630 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 600 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 600 0 0 {name=M15 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 630 0 0 {name=l57 sig_type=std_logic lab=gated_b}
C {lab_pin.sym} 300 600 0 1 {name=l58 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 340 570 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 600 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 600 0 0 {name=M16 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 630 0 0 {name=l61 sig_type=std_logic lab=gated_b}
C {lab_pin.sym} 460 600 0 1 {name=l62 sig_type=std_logic lab=hold}
C {lab_pin.sym} 500 570 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 600 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 600 0 0 {name=M17 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 570 0 0 {name=l65 sig_type=std_logic lab=gated}
C {lab_pin.sym} 620 600 0 1 {name=l66 sig_type=std_logic lab=gated_b}
C {lab_pin.sym} 660 630 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 600 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M18 l=0.13u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=l69 sig_type=std_logic lab=gated}
C {lab_pin.sym} 780 600 0 1 {name=l70 sig_type=std_logic lab=gated_b}
C {lab_pin.sym} 820 570 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 600 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {wire to the distribution buffer, 30 um} 0 720 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l73 sig_type=std_logic lab=gated}
C {lab_pin.sym} 0 830 0 0 {name=l74 sig_type=std_logic lab=vss}
T {fan-out 3 into the wider NAND and the latch} 620 445 0 0 0.2 0.2 {}
T {twice the NMOS} 780 445 0 0 0.2 0.2 {}
T {3 um stack, fan-out 1.8 into M17 and M18} -20 645 0 0 0.2 0.2 {}
T {as M13} 140 645 0 0 0.2 0.2 {}
T {as M13, pull-ups in parallel} 300 645 0 0 0.2 0.2 {}
T {as M15} 460 645 0 0 0.2 0.2 {}
T {fan-out 1.3 into the distribution buffer and wire} 620 645 0 0 0.2 0.2 {}
T {twice the NMOS, equal edges} 780 645 0 0 0.2 0.2 {}
