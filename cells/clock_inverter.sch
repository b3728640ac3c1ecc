v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} -400 40 0 0 {name=p2 lab=out}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
T {one latch_mux clock input and its wire at fan-out 4 or less, two in parallel for four} 0 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_MP_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 1 {name=l_MP_1 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l_MP_2 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 0 0 0 {name=l_MP_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l_MN_0 sig_type=std_logic lab=out}
C {lab_pin.sym} 180 0 0 1 {name=l_MN_1 sig_type=std_logic lab=in}
C {lab_pin.sym} 220 30 0 0 {name=l_MN_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l_MN_3 sig_type=std_logic lab=vss}
