v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=a}
C {opin.sym} -300 40 0 0 {name=p2 lab=y}
C {iopin.sym} -300 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vss}
T {Early copy of a code bit: rises at once, falls about 100 ps late} -300 -240 0 0 0 0.5 0.5 {}
T {A multi-bit step then passes through codes at or above both end codes, so no passing select drops.} -300 -180 0 0 0 0.3 0.3 {}
T {slow first stage: a weak PMOS delays only the rise of yb} 0 -80 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=yb}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 0 0 1 {name=l6 sig_type=std_logic lab=a}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=yb}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {0.6 um NMOS: yb falls within a gate delay of a, so y rises at once} 0 60 0 0 0 0.2 0.2 {}
T {0.15 um PMOS: yb rises over about 100 ps, so y falls late} 0 90 0 0 0 0.2 0.2 {}
T {output stage drives 6 fF of wire and up to 15 select gates} 0 160 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MN2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l9 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 240 0 1 {name=l10 sig_type=std_logic lab=yb}
C {lab_pin.sym} 20 270 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 240 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 240 0 0 {name=MP2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 210 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 240 0 1 {name=l14 sig_type=std_logic lab=yb}
C {lab_pin.sym} 220 270 0 0 {name=l15 sig_type=std_logic lab=y}
C {lab_pin.sym} 220 240 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {1.0/2.0 um: equal edges into the wire and up to 15 turn-select gates} 0 300 0 0 0 0.2 0.2 {}
