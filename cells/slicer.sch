v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 100 0 0 {name=p_1 lab=inp}
C {ipin.sym} -200 140 0 0 {name=p_2 lab=inn}
C {ipin.sym} -200 180 0 0 {name=p_3 lab=clk}
C {opin.sym} -200 220 0 0 {name=p_4 lab=q}
C {opin.sym} -200 260 0 0 {name=p_5 lab=qb}
C {iopin.sym} -200 300 0 0 {name=p_6 lab=vdd}
C {iopin.sym} -200 340 0 0 {name=p_7 lab=vss}
T {StrongARM stage} 100 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MT l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=p1 sig_type=std_logic lab=tail}
C {lab_pin.sym} 180 200 0 0 {name=p2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 230 0 1 {name=p3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=p4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 200 0 0 {name=MIP l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 170 0 1 {name=p5 sig_type=std_logic lab=dp}
C {lab_pin.sym} 440 200 0 0 {name=p6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 480 230 0 1 {name=p7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 480 200 0 1 {name=p8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 0 {name=MIN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 1 {name=p9 sig_type=std_logic lab=dn}
C {lab_pin.sym} 700 200 0 0 {name=p10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 740 230 0 1 {name=p11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 740 200 0 1 {name=p12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 200 0 0 {name=MLNP l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 170 0 1 {name=p13 sig_type=std_logic lab=op}
C {lab_pin.sym} 960 200 0 0 {name=p14 sig_type=std_logic lab=on}
C {lab_pin.sym} 1000 230 0 1 {name=p15 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1000 200 0 1 {name=p16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 200 0 0 {name=MLNN l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 170 0 1 {name=p17 sig_type=std_logic lab=on}
C {lab_pin.sym} 1220 200 0 0 {name=p18 sig_type=std_logic lab=op}
C {lab_pin.sym} 1260 230 0 1 {name=p19 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1260 200 0 1 {name=p20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=MLPP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=p21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 200 0 0 {name=p22 sig_type=std_logic lab=on}
C {lab_pin.sym} 1520 230 0 1 {name=p23 sig_type=std_logic lab=op}
C {lab_pin.sym} 1520 200 0 1 {name=p24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 200 0 0 {name=MLPN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 170 0 1 {name=p25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 200 0 0 {name=p26 sig_type=std_logic lab=op}
C {lab_pin.sym} 1780 230 0 1 {name=p27 sig_type=std_logic lab=on}
C {lab_pin.sym} 1780 200 0 1 {name=p28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 200 0 0 {name=MRP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 170 0 1 {name=p29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 200 0 0 {name=p30 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2040 230 0 1 {name=p31 sig_type=std_logic lab=op}
C {lab_pin.sym} 2040 200 0 1 {name=p32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 460 0 0 {name=MRN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=p33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 460 0 0 {name=p34 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 490 0 1 {name=p35 sig_type=std_logic lab=on}
C {lab_pin.sym} 220 460 0 1 {name=p36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 460 0 0 {name=MRDP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 430 0 1 {name=p37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 460 0 0 {name=p38 sig_type=std_logic lab=clk}
C {lab_pin.sym} 480 490 0 1 {name=p39 sig_type=std_logic lab=dp}
C {lab_pin.sym} 480 460 0 1 {name=p40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 460 0 0 {name=MRDN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 430 0 1 {name=p41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 460 0 0 {name=p42 sig_type=std_logic lab=clk}
C {lab_pin.sym} 740 490 0 1 {name=p43 sig_type=std_logic lab=dn}
C {lab_pin.sym} 740 460 0 1 {name=p44 sig_type=std_logic lab=vdd}
T {NAND set-reset latch, holds while the stage resets} 100 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 720 0 0 {name=MPSQa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 690 0 1 {name=p45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 720 0 0 {name=p46 sig_type=std_logic lab=qb}
C {lab_pin.sym} 220 750 0 1 {name=p47 sig_type=std_logic lab=q}
C {lab_pin.sym} 220 720 0 1 {name=p48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 720 0 0 {name=MPSQb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 690 0 1 {name=p49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 720 0 0 {name=p50 sig_type=std_logic lab=op}
C {lab_pin.sym} 480 750 0 1 {name=p51 sig_type=std_logic lab=q}
C {lab_pin.sym} 480 720 0 1 {name=p52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 720 0 0 {name=MNSQa l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 690 0 1 {name=p53 sig_type=std_logic lab=q}
C {lab_pin.sym} 700 720 0 0 {name=p54 sig_type=std_logic lab=qb}
C {lab_pin.sym} 740 750 0 1 {name=p55 sig_type=std_logic lab=SQ_x}
C {lab_pin.sym} 740 720 0 1 {name=p56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 720 0 0 {name=MNSQb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 690 0 1 {name=p57 sig_type=std_logic lab=SQ_x}
C {lab_pin.sym} 960 720 0 0 {name=p58 sig_type=std_logic lab=op}
C {lab_pin.sym} 1000 750 0 1 {name=p59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 720 0 1 {name=p60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 720 0 0 {name=MPSQBa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 690 0 1 {name=p61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 720 0 0 {name=p62 sig_type=std_logic lab=q}
C {lab_pin.sym} 1260 750 0 1 {name=p63 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1260 720 0 1 {name=p64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 720 0 0 {name=MPSQBb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 690 0 1 {name=p65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 720 0 0 {name=p66 sig_type=std_logic lab=on}
C {lab_pin.sym} 1520 750 0 1 {name=p67 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1520 720 0 1 {name=p68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 720 0 0 {name=MNSQBa l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 690 0 1 {name=p69 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1740 720 0 0 {name=p70 sig_type=std_logic lab=q}
C {lab_pin.sym} 1780 750 0 1 {name=p71 sig_type=std_logic lab=SQB_x}
C {lab_pin.sym} 1780 720 0 1 {name=p72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 720 0 0 {name=MNSQBb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 690 0 1 {name=p73 sig_type=std_logic lab=SQB_x}
C {lab_pin.sym} 2000 720 0 0 {name=p74 sig_type=std_logic lab=on}
C {lab_pin.sym} 2040 750 0 1 {name=p75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 720 0 1 {name=p76 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 980 0 0 {name=CWQ model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 950 0 1 {name=p77 sig_type=std_logic lab=q}
C {lab_pin.sym} 200 1010 0 1 {name=p78 sig_type=std_logic lab=vss}
T {20 um to deser4} 140 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 460 980 0 0 {name=CWQB model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 460 950 0 1 {name=p79 sig_type=std_logic lab=qb}
C {lab_pin.sym} 460 1010 0 1 {name=p80 sig_type=std_logic lab=vss}
T {20 um} 400 1025 0 0 0.2 0.2 {}
T {tail 4 um: the only path to vss, so it sets how fast the pair discharges dp and dn} 140 250 0 0 0.15 0.15 {}
T {input pair 4 um: gm for small overdrive, and area against offset} 400 270 0 0 0.15 0.15 {}
T {NMOS pair 2 um, half the input pair: regenerates once dp and dn have fallen} 920 250 0 0 0.15 0.15 {}
T {PMOS pair 1.5 um: pulls the winning side back to vdd} 1440 250 0 0 0.15 0.15 {}
T {reset 1 um: op and on back to vdd in the half period the clock is low} 1960 250 0 0 0.15 0.15 {}
T {reset 0.5 um: clears dp and dn so no charge carries to the next decision} 140 510 0 0 0.15 0.15 {}
T {latch 1 um: fan-out under 4 into 20 um of wire and one deser4 input} 140 770 0 0 0.15 0.15 {}
