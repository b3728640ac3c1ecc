v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {opin.sym} -200 40 0 0 {name=p2 lab=out}
C {iopin.sym} -200 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vss}
T {Strobe distribution buffer} -200 -200 0 0 0.5 0.5 {}
T {Drives the byte's wire to eight delay lines and their first coarse cells. The gated strobe and the} -200 -140 0 0 0.25 0.25 {}
T {gate enable each get one, with equal loads, so the enable keeps its timing against the strobe.} -200 -110 0 0 0.25 0.25 {}
T {first stage} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1N l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {fan-out 1.3 on the gate's 3.5/7 um output with its wire} -20 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=M1P l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 0 0 1 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 280 30 0 0 {name=l7 sig_type=std_logic lab=mid}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {twice the NMOS, equal edges} 240 45 0 0 0.2 0.2 {}
T {output stage} 0 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2N l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 200 0 1 {name=l10 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 230 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l12 sig_type=std_logic lab=vss}
T {fan-out 3 from M1, 1.2 into the byte's wire and eight first cells, where its own drains weigh as much} -20 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=M2P l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 200 0 1 {name=l14 sig_type=std_logic lab=mid}
C {lab_pin.sym} 280 230 0 0 {name=l15 sig_type=std_logic lab=out}
C {lab_pin.sym} 280 200 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {twice the NMOS, equal edges} 240 245 0 0 0.2 0.2 {}
T {wire inside the cell, 10 um} 0 320 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 400 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l17 sig_type=std_logic lab=mid}
C {lab_pin.sym} 0 430 0 0 {name=l18 sig_type=std_logic lab=vss}
T {between the stages} -20 445 0 0 0.2 0.2 {}
