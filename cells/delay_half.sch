v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=late}
C {opin.sym} -300 40 0 0 {name=p2 lab=select}
C {iopin.sym} -300 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vss}
T {Select of the half cell: high (turn) while the late copy of c3 is low} -300 -240 0 0 0 0.5 0.5 {}
T {c3 is a single bit with no decoding hazard, so the select switches at once both ways. The half cell then starts} -300 -180 0 0 0 0.3 0.3 {}
T {to pass before a double cell turns on a step down, and the late copy makes it turn only after a double cell has let go on a step up.} -300 -165 0 0 0 0.3 0.3 {}
T {inverter} 0 -80 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.6/0.6 um: drives delay_select's four gates (about 3 fF) within a gate delay both ways} 0 60 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=select}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=late}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 0 0 1 {name=l6 sig_type=std_logic lab=late}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=select}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
