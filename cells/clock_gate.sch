v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 40 0 0 {name=p2 lab=en}
C {opin.sym} -400 80 0 0 {name=p3 lab=gclk}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
T {clock complement for the latch} 0 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPCB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_MPCB_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 1 {name=l_MPCB_1 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l_MPCB_2 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 0 0 0 {name=l_MPCB_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNCB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l_MNCB_0 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 180 0 0 1 {name=l_MNCB_1 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 30 0 0 {name=l_MNCB_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l_MNCB_3 sig_type=std_logic lab=vss}
T {clocked inverter, passes en while clk is low, so the enable can only change with the clock low} 0 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPI1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l_MPI1_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 300 0 1 {name=l_MPI1_1 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 330 0 0 {name=l_MPI1_2 sig_type=std_logic lab=pi}
C {lab_pin.sym} 20 300 0 0 {name=l_MPI1_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MPI2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l_MPI2_0 sig_type=std_logic lab=pi}
C {lab_pin.sym} 180 300 0 1 {name=l_MPI2_1 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 330 0 0 {name=l_MPI2_2 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 220 300 0 0 {name=l_MPI2_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MNI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l_MNI2_0 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 380 300 0 1 {name=l_MNI2_1 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 420 330 0 0 {name=l_MNI2_2 sig_type=std_logic lab=ni}
C {lab_pin.sym} 420 300 0 0 {name=l_MNI2_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MNI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l_MNI1_0 sig_type=std_logic lab=ni}
C {lab_pin.sym} 580 300 0 1 {name=l_MNI1_1 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 330 0 0 {name=l_MNI1_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l_MNI1_3 sig_type=std_logic lab=vss}
T {keeper, a clocked inverter that holds the latch while clk is high} 0 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPK1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l_MPK1_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 600 0 1 {name=l_MPK1_1 sig_type=std_logic lab=latched}
C {lab_pin.sym} 20 630 0 0 {name=l_MPK1_2 sig_type=std_logic lab=pk}
C {lab_pin.sym} 20 600 0 0 {name=l_MPK1_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MPK2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l_MPK2_0 sig_type=std_logic lab=pk}
C {lab_pin.sym} 180 600 0 1 {name=l_MPK2_1 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 220 630 0 0 {name=l_MPK2_2 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 220 600 0 0 {name=l_MPK2_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MNK2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l_MNK2_0 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 380 600 0 1 {name=l_MNK2_1 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 630 0 0 {name=l_MNK2_2 sig_type=std_logic lab=nk}
C {lab_pin.sym} 420 600 0 0 {name=l_MNK2_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MNK1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l_MNK1_0 sig_type=std_logic lab=nk}
C {lab_pin.sym} 580 600 0 1 {name=l_MNK1_1 sig_type=std_logic lab=latched}
C {lab_pin.sym} 620 630 0 0 {name=l_MNK1_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l_MNK1_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MPL l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l_MPL_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 900 0 1 {name=l_MPL_1 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 20 930 0 0 {name=l_MPL_2 sig_type=std_logic lab=latched}
C {lab_pin.sym} 20 900 0 0 {name=l_MPL_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=MNL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 0 {name=l_MNL_0 sig_type=std_logic lab=latched}
C {lab_pin.sym} 180 900 0 1 {name=l_MNL_1 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 220 930 0 0 {name=l_MNL_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 900 0 0 {name=l_MNL_3 sig_type=std_logic lab=vss}
T {NAND of the clock and the latched enable} 0 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l_MPA_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1200 0 1 {name=l_MPA_1 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 1230 0 0 {name=l_MPA_2 sig_type=std_logic lab=gclk_n}
C {lab_pin.sym} 20 1200 0 0 {name=l_MPA_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=MPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l_MPB_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 1200 0 1 {name=l_MPB_1 sig_type=std_logic lab=latched}
C {lab_pin.sym} 220 1230 0 0 {name=l_MPB_2 sig_type=std_logic lab=gclk_n}
C {lab_pin.sym} 220 1200 0 0 {name=l_MPB_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MNA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l_MNA_0 sig_type=std_logic lab=gclk_n}
C {lab_pin.sym} 380 1200 0 1 {name=l_MNA_1 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 1230 0 0 {name=l_MNA_2 sig_type=std_logic lab=nab}
C {lab_pin.sym} 420 1200 0 0 {name=l_MNA_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MNB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l_MNB_0 sig_type=std_logic lab=nab}
C {lab_pin.sym} 580 1200 0 1 {name=l_MNB_1 sig_type=std_logic lab=latched}
C {lab_pin.sym} 620 1230 0 0 {name=l_MNB_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1200 0 0 {name=l_MNB_3 sig_type=std_logic lab=vss}
T {output inverter at fan-out 4, drives one serializer stage's clock net} 0 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MPO l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l_MPO_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1500 0 1 {name=l_MPO_1 sig_type=std_logic lab=gclk_n}
C {lab_pin.sym} 20 1530 0 0 {name=l_MPO_2 sig_type=std_logic lab=gclk}
C {lab_pin.sym} 20 1500 0 0 {name=l_MPO_3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1500 0 0 {name=MNO l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1470 0 0 {name=l_MNO_0 sig_type=std_logic lab=gclk}
C {lab_pin.sym} 180 1500 0 1 {name=l_MNO_1 sig_type=std_logic lab=gclk_n}
C {lab_pin.sym} 220 1530 0 0 {name=l_MNO_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1500 0 0 {name=l_MNO_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 1500 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 500 1470 0 1 {name=l_CW1_a sig_type=std_logic lab=gclk}
C {lab_pin.sym} 500 1530 0 1 {name=l_CW1_b sig_type=std_logic lab=vss}
T {30 um to the serializer} 440 1545 0 0 0.2 0.2 {}
