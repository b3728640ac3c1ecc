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
T {Strobe/4 buffer} -200 -200 0 0 0.5 0.5 {}
T {Two inverters carry the divider's clk250 to the aligner as strobe4 without loading the deser4 clocks.} -200 -140 0 0 0.25 0.25 {}
T {inverters} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {small, clk250 also drives both deser4} -20 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=M1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 0 0 1 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 280 30 0 0 {name=l7 sig_type=std_logic lab=mid}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {twice the NMOS, equal edges} 240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} 500 0 0 1 {name=l10 sig_type=std_logic lab=mid}
C {lab_pin.sym} 540 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {fan-out 3 into the aligner's clock and its wire} 500 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=M2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 0 0 1 {name=l14 sig_type=std_logic lab=mid}
C {lab_pin.sym} 800 30 0 0 {name=l15 sig_type=std_logic lab=out}
C {lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {twice the NMOS, equal edges} 760 45 0 0 0.2 0.2 {}
T {wire inside the cell, 10 um} 0 120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 200 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l17 sig_type=std_logic lab=mid}
C {lab_pin.sym} 0 230 0 0 {name=l18 sig_type=std_logic lab=vss}
T {between the inverters} -20 245 0 0 0.2 0.2 {}
