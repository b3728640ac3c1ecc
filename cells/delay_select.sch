v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=select}
C {opin.sym} -300 40 0 0 {name=p2 lab=pass}
C {opin.sym} -300 80 0 0 {name=p3 lab=turn}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vss}
T {Pass and turn selects of one coarse cell, make before break} -300 -240 0 0 0 0.5 0.5 {}
T {select falls slowly when the cell must start to pass. pass rises first, at a high threshold, and turn falls only} -300 -180 0 0 0 0.3 0.3 {}
T {after the low-threshold copy has switched, so the cell never sees both selects low at any corner.} -300 -150 0 0 0 0.3 0.3 {}
T {When select rises, turn rises at once and pass falls slowly, so the order also holds on a step down.} -300 -120 0 0 0 0.3 0.3 {}
T {pass: inverter with a raised threshold} 0 -80 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MPN l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=pass}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=select}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPP l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 0 0 1 {name=l6 sig_type=std_logic lab=select}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=pass}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {0.15/0.4 um NMOS against 1.0 um PMOS: switches near 0.55 VDD and falls slowly} 0 60 0 0 0 0.2 0.2 {}
T {release: inverter with a lowered threshold} 600 -80 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MXN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=release}
C {lab_pin.sym} 580 0 0 1 {name=l10 sig_type=std_logic lab=select}
C {lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MXP l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 0 0 1 {name=l14 sig_type=std_logic lab=select}
C {lab_pin.sym} 820 30 0 0 {name=l15 sig_type=std_logic lab=release}
C {lab_pin.sym} 820 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {0.6 um NMOS against 0.15/0.4 um PMOS: switches about 0.15 V below pass at tt, ss and ff} 600 60 0 0 0 0.2 0.2 {}
T {turn} 1200 -80 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MTN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=turn}
C {lab_pin.sym} 1180 0 0 1 {name=l18 sig_type=std_logic lab=release}
C {lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MTP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 0 0 1 {name=l22 sig_type=std_logic lab=release}
C {lab_pin.sym} 1420 30 0 0 {name=l23 sig_type=std_logic lab=turn}
C {lab_pin.sym} 1420 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {0.3 um NMOS: turn lets go within about 100 ps of release, which keeps the overlap short at ss; 0.6 um PMOS: rises at once} 1200 60 0 0 0 0.2 0.2 {}
