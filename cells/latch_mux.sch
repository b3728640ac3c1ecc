v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Latch mux 2:1} 0 -300 0 0 0.6 0.6 {}
T {Both drivers are clocked inverters, so the mux node is driven in every phase.} 0 -250 0 0 0.3 0.3 {}
C {ipin.sym} -200 -150 0 0 {name=p1 lab=d0}
C {ipin.sym} -200 -110 0 0 {name=p2 lab=d1}
C {ipin.sym} -200 -70 0 0 {name=p3 lab=clk}
C {ipin.sym} -200 -30 0 0 {name=p4 lab=clkb}
C {opin.sym} -200 10 0 0 {name=p5 lab=q}
C {iopin.sym} -200 50 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 90 0 0 {name=p7 lab=vss}
T {d0 driver, on while clk high} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=d0_up}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=d0}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=M2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l5 sig_type=std_logic lab=d0_up}
C {lab_pin.sym} 20 190 0 1 {name=l6 sig_type=std_logic lab=mux_b}
C {lab_pin.sym} -20 160 0 0 {name=l7 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 160 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=M3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l9 sig_type=std_logic lab=mux_b}
C {lab_pin.sym} 20 350 0 1 {name=l10 sig_type=std_logic lab=d0_down}
C {lab_pin.sym} -20 320 0 0 {name=l11 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 320 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=M4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l13 sig_type=std_logic lab=d0_down}
C {lab_pin.sym} 20 510 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 480 0 0 {name=l15 sig_type=std_logic lab=d0}
C {lab_pin.sym} 20 480 0 1 {name=l16 sig_type=std_logic lab=vss}
T {d1 latch input, open while clk high} 300 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 30 0 1 {name=l18 sig_type=std_logic lab=latch_up}
C {lab_pin.sym} 280 0 0 0 {name=l19 sig_type=std_logic lab=d1}
C {lab_pin.sym} 320 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 160 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 130 0 1 {name=l21 sig_type=std_logic lab=latch_up}
C {lab_pin.sym} 320 190 0 1 {name=l22 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 280 160 0 0 {name=l23 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 320 160 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 320 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 290 0 1 {name=l25 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 320 350 0 1 {name=l26 sig_type=std_logic lab=latch_down}
C {lab_pin.sym} 280 320 0 0 {name=l27 sig_type=std_logic lab=clk}
C {lab_pin.sym} 320 320 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 480 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 450 0 1 {name=l29 sig_type=std_logic lab=latch_down}
C {lab_pin.sym} 320 510 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 480 0 0 {name=l31 sig_type=std_logic lab=d1}
C {lab_pin.sym} 320 480 0 1 {name=l32 sig_type=std_logic lab=vss}
T {latch inverter} 600 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 30 0 1 {name=l34 sig_type=std_logic lab=latch}
C {lab_pin.sym} 580 0 0 0 {name=l35 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 620 0 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 160 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 130 0 1 {name=l37 sig_type=std_logic lab=latch}
C {lab_pin.sym} 620 190 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 160 0 0 {name=l39 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 620 160 0 1 {name=l40 sig_type=std_logic lab=vss}
T {latch keeper, on while clk low} 900 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 30 0 1 {name=l42 sig_type=std_logic lab=keep_up}
C {lab_pin.sym} 880 0 0 0 {name=l43 sig_type=std_logic lab=latch}
C {lab_pin.sym} 920 0 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 160 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 130 0 1 {name=l45 sig_type=std_logic lab=keep_up}
C {lab_pin.sym} 920 190 0 1 {name=l46 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 880 160 0 0 {name=l47 sig_type=std_logic lab=clk}
C {lab_pin.sym} 920 160 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 320 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 290 0 1 {name=l49 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 920 350 0 1 {name=l50 sig_type=std_logic lab=keep_down}
C {lab_pin.sym} 880 320 0 0 {name=l51 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 920 320 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 480 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 450 0 1 {name=l53 sig_type=std_logic lab=keep_down}
C {lab_pin.sym} 920 510 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 480 0 0 {name=l55 sig_type=std_logic lab=latch}
C {lab_pin.sym} 920 480 0 1 {name=l56 sig_type=std_logic lab=vss}
T {d1 driver, on while clk low} 1200 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M15 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=l58 sig_type=std_logic lab=d1_up}
C {lab_pin.sym} 1180 0 0 0 {name=l59 sig_type=std_logic lab=latch}
C {lab_pin.sym} 1220 0 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 160 0 0 {name=M16 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 130 0 1 {name=l61 sig_type=std_logic lab=d1_up}
C {lab_pin.sym} 1220 190 0 1 {name=l62 sig_type=std_logic lab=mux_b}
C {lab_pin.sym} 1180 160 0 0 {name=l63 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1220 160 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 320 0 0 {name=M17 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 290 0 1 {name=l65 sig_type=std_logic lab=mux_b}
C {lab_pin.sym} 1220 350 0 1 {name=l66 sig_type=std_logic lab=d1_down}
C {lab_pin.sym} 1180 320 0 0 {name=l67 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1220 320 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 480 0 0 {name=M18 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 450 0 1 {name=l69 sig_type=std_logic lab=d1_down}
C {lab_pin.sym} 1220 510 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 480 0 0 {name=l71 sig_type=std_logic lab=latch}
C {lab_pin.sym} 1220 480 0 1 {name=l72 sig_type=std_logic lab=vss}
T {output inverter} 1500 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M19 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 30 0 1 {name=l74 sig_type=std_logic lab=q}
C {lab_pin.sym} 1480 0 0 0 {name=l75 sig_type=std_logic lab=mux_b}
C {lab_pin.sym} 1520 0 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 160 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 130 0 1 {name=l77 sig_type=std_logic lab=q}
C {lab_pin.sym} 1520 190 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 160 0 0 {name=l79 sig_type=std_logic lab=mux_b}
C {lab_pin.sym} 1520 160 0 1 {name=l80 sig_type=std_logic lab=vss}
