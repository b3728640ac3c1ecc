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
T {input stage, a light load on the 50 ohm source} 0 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_MP1_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 1 {name=l_MP1_1 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l_MP1_2 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 0 0 0 {name=l_MP1_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l_MN1_0 sig_type=std_logic lab=mid}
C {lab_pin.sym} 180 0 0 1 {name=l_MN1_1 sig_type=std_logic lab=in}
C {lab_pin.sym} 220 30 0 0 {name=l_MN1_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l_MN1_3 sig_type=std_logic lab=vss}
T {output stage at fan-out 4, drives a serializer, a clock gate and 40 um of wire} 0 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l_MP2_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 300 0 1 {name=l_MP2_1 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 330 0 0 {name=l_MP2_2 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 300 0 0 {name=l_MP2_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l_MN2_0 sig_type=std_logic lab=out}
C {lab_pin.sym} 180 300 0 1 {name=l_MN2_1 sig_type=std_logic lab=mid}
C {lab_pin.sym} 220 330 0 0 {name=l_MN2_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 300 0 0 {name=l_MN2_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 300 0 0 {name=CW1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 500 270 0 1 {name=l_CW1_a sig_type=std_logic lab=out}
C {lab_pin.sym} 500 330 0 1 {name=l_CW1_b sig_type=std_logic lab=vss}
T {40 um to the serializers} 440 345 0 0 0.2 0.2 {}
