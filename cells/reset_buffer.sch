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
T {Divider reset buffer} -200 -200 0 0 0.5 0.5 {}
T {The delayed enable's chain of the delay line pair sees the same restoring inverter as the strobe's chain,} -200 -140 0 0 0.25 0.25 {}
T {so both chains keep one delay. Its output is the divider's reset, high while the enable is low.} -200 -110 0 0 0.25 0.25 {}
T {restoring inverter} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {the strobe phases' input size, equal load on both chains} -20 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MP l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 0 0 1 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 280 30 0 0 {name=l7 sig_type=std_logic lab=out}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {fan-out 1.4 into the divider's reset gates and wire} 240 45 0 0 0.2 0.2 {}
