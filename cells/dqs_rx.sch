v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=dqs_t}
C {ipin.sym} -200 40 0 0 {name=p2 lab=dqs_c}
C {opin.sym} -200 80 0 0 {name=p3 lab=out}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vss}
T {DQS receiver} -200 -200 0 0 0.5 0.5 {}
T {The first inverter's threshold sets the duty cycle. It is placed so that the gated strobe is high for about 50.6% of a period at every corner,} -200 -140 0 0 0.25 0.25 {}
T {because the delay line takes high time away at high codes. out still rests low at tt, ss and ff when both pads sit at VDDQ.} -200 -110 0 0 0.25 0.25 {}
T {tail bias} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=bias}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 0 {name=M1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -30 0 0 {name=l3 sig_type=std_logic lab=bias}
C {lab_pin.sym} 140 0 0 1 {name=l4 sig_type=std_logic lab=bias}
C {lab_pin.sym} 180 30 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M2 l=0.5u w=1u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 300 0 0 1 {name=l8 sig_type=std_logic lab=bias}
C {lab_pin.sym} 340 30 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l10 sig_type=std_logic lab=vss}
T {input pair and mirror load} 0 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l11 sig_type=std_logic lab=left}
C {lab_pin.sym} -20 200 0 1 {name=l12 sig_type=std_logic lab=dqs_t}
C {lab_pin.sym} 20 230 0 0 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 200 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 200 0 0 {name=M4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 170 0 0 {name=l15 sig_type=std_logic lab=right}
C {lab_pin.sym} 140 200 0 1 {name=l16 sig_type=std_logic lab=dqs_c}
C {lab_pin.sym} 180 230 0 0 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 180 200 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 200 0 0 {name=M5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=l19 sig_type=std_logic lab=left}
C {lab_pin.sym} 300 200 0 1 {name=l20 sig_type=std_logic lab=left}
C {lab_pin.sym} 340 170 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 200 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 200 0 0 {name=M6 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 230 0 0 {name=l23 sig_type=std_logic lab=right}
C {lab_pin.sym} 460 200 0 1 {name=l24 sig_type=std_logic lab=left}
C {lab_pin.sym} 500 170 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 200 0 0 {name=l26 sig_type=std_logic lab=vdd}
T {output stage} 0 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M7 l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sets the threshold with M8: wider moves the duty cycle up} -20 445 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 0 {name=l27 sig_type=std_logic lab=outb}
C {lab_pin.sym} -20 400 0 1 {name=l28 sig_type=std_logic lab=right}
C {lab_pin.sym} 20 430 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 400 0 0 {name=M8 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {strong pull-up for the mirror's slow rising edge} 140 445 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 430 0 0 {name=l31 sig_type=std_logic lab=outb}
C {lab_pin.sym} 140 400 0 1 {name=l32 sig_type=std_logic lab=right}
C {lab_pin.sym} 180 370 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 400 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 400 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 370 0 0 {name=l35 sig_type=std_logic lab=out}
C {lab_pin.sym} 300 400 0 1 {name=l36 sig_type=std_logic lab=outb}
C {lab_pin.sym} 340 430 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 400 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 400 0 0 {name=M10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 430 0 0 {name=l39 sig_type=std_logic lab=out}
C {lab_pin.sym} 460 400 0 1 {name=l40 sig_type=std_logic lab=outb}
C {lab_pin.sym} 500 370 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 400 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {wire to gate, 30 um} 0 520 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l43 sig_type=std_logic lab=out}
C {lab_pin.sym} 0 630 0 0 {name=l44 sig_type=std_logic lab=vss}
