v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {opin.sym} -200 40 0 0 {name=p2 lab=strobe}
C {opin.sym} -200 80 0 0 {name=p3 lab=strobe_b}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vss}
T {Strobe phases} -200 -200 0 0 0.5 0.5 {}
T {The restoring inverter is the delay line's only load and drives the 50 um wire to the phase stages.} -200 -140 0 0 0.25 0.25 {}
T {The true phase takes one stage from the restored node t2 and the complement two, the complement's sized up to keep pace.} -200 -110 0 0 0.25 0.25 {}
T {An unequal cross-coupled pair between the phases pulls the true phase's crossings back onto the complement's.} -200 -80 0 0 0.25 0.25 {}
T {restoring inverter} 0 -50 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MRN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=t2}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {fan-out 3.5 into MT3, MC1 and the wire; a smaller one misses fan-out 4} -20 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MRP l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 0 0 1 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 280 30 0 0 {name=l7 sig_type=std_logic lab=t2}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {twice the NMOS, equal edges} 240 45 0 0 0.2 0.2 {}
T {complement phase, two stages} 0 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MC1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l9 sig_type=std_logic lab=cb}
C {lab_pin.sym} -20 200 0 1 {name=l10 sig_type=std_logic lab=t2}
C {lab_pin.sym} 20 230 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l12 sig_type=std_logic lab=vss}
T {fan-out 2.6 into MC2, fast so two stages match one} -20 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=MC1P l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 200 0 1 {name=l14 sig_type=std_logic lab=t2}
C {lab_pin.sym} 280 230 0 0 {name=l15 sig_type=std_logic lab=cb}
C {lab_pin.sym} 280 200 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {twice the NMOS, equal edges} 240 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MC2N l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l17 sig_type=std_logic lab=strobe_b}
C {lab_pin.sym} 500 200 0 1 {name=l18 sig_type=std_logic lab=cb}
C {lab_pin.sym} 540 230 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 200 0 0 {name=l20 sig_type=std_logic lab=vss}
T {fan-out 1.5 into slicer, deser4, dummy, pair and wire} 500 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 200 0 0 {name=MC2P l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 200 0 1 {name=l22 sig_type=std_logic lab=cb}
C {lab_pin.sym} 800 230 0 0 {name=l23 sig_type=std_logic lab=strobe_b}
C {lab_pin.sym} 800 200 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {twice the NMOS, equal edges} 760 245 0 0 0.2 0.2 {}
T {true phase, one stage} 0 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=MT3N l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 0 {name=l41 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 1020 400 0 1 {name=l42 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1060 430 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 400 0 0 {name=l44 sig_type=std_logic lab=vss}
T {fan-out 3.3 into slicer, deser4, divider and wire} 1020 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 400 0 0 {name=MT3P l=0.13u w=4.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 400 0 1 {name=l46 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1320 430 0 0 {name=l47 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 1320 400 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {twice the NMOS, equal edges} 1280 445 0 0 0.2 0.2 {}
T {cross-coupled pair between the phases} 0 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MXAN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l49 sig_type=std_logic lab=strobe_b}
C {lab_pin.sym} -20 600 0 1 {name=l50 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 20 630 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l52 sig_type=std_logic lab=vss}
T {small, its gates load the true phase} -20 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 600 0 0 {name=MXAP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 600 0 1 {name=l54 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 280 630 0 0 {name=l55 sig_type=std_logic lab=strobe_b}
C {lab_pin.sym} 280 600 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {twice the NMOS} 240 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=MXBN l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l57 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 500 600 0 1 {name=l58 sig_type=std_logic lab=strobe_b}
C {lab_pin.sym} 540 630 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 600 0 0 {name=l60 sig_type=std_logic lab=vss}
T {holds the leading true phase back about 7 ps at ss, skew under 4 ps} 500 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 600 0 0 {name=MXBP l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 600 0 1 {name=l62 sig_type=std_logic lab=strobe_b}
C {lab_pin.sym} 800 630 0 0 {name=l63 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 800 600 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {twice the NMOS} 760 645 0 0 0.2 0.2 {}
T {dummy of the divider's clock input on the complement} 0 720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MDN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 800 0 1 {name=l66 sig_type=std_logic lab=strobe_b}
C {lab_pin.sym} 20 830 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l68 sig_type=std_logic lab=vss}
T {the divider's clock NMOS, which loads the true phase only} -20 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 800 0 0 {name=MDP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 770 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 800 0 1 {name=l70 sig_type=std_logic lab=strobe_b}
C {lab_pin.sym} 280 830 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 800 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {the divider's clock PMOS} 240 845 0 0 0.2 0.2 {}
T {wires inside the cell, 10 um each} 0 920 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1000 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l73 sig_type=std_logic lab=t2}
C {lab_pin.sym} 0 1030 0 0 {name=l74 sig_type=std_logic lab=vss}
T {restored node} -20 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 260 1000 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 260 970 0 0 {name=l75 sig_type=std_logic lab=cb}
C {lab_pin.sym} 260 1030 0 0 {name=l76 sig_type=std_logic lab=vss}
T {complement stage} 240 1045 0 0 0.2 0.2 {}
T {wire from the restoring inverter to the phase stages, 50 um} 0 1120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l81 sig_type=std_logic lab=t2}
C {lab_pin.sym} 0 1230 0 0 {name=l82 sig_type=std_logic lab=vss}
T {it was on the line's output, which now drives the restoring inverter alone} -20 1245 0 0 0.2 0.2 {}
