v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} 900 -1300 0 0 {name=p1 lab=tap[63]}
C {opin.sym} 900 -1280 0 0 {name=p2 lab=tap[62]}
C {opin.sym} 900 -1260 0 0 {name=p3 lab=tap[61]}
C {opin.sym} 900 -1240 0 0 {name=p4 lab=tap[60]}
C {opin.sym} 900 -1220 0 0 {name=p5 lab=tap[59]}
C {opin.sym} 900 -1200 0 0 {name=p6 lab=tap[58]}
C {opin.sym} 900 -1180 0 0 {name=p7 lab=tap[57]}
C {opin.sym} 900 -1160 0 0 {name=p8 lab=tap[56]}
C {opin.sym} 900 -1140 0 0 {name=p9 lab=tap[55]}
C {opin.sym} 900 -1120 0 0 {name=p10 lab=tap[54]}
C {opin.sym} 900 -1100 0 0 {name=p11 lab=tap[53]}
C {opin.sym} 900 -1080 0 0 {name=p12 lab=tap[52]}
C {opin.sym} 900 -1060 0 0 {name=p13 lab=tap[51]}
C {opin.sym} 900 -1040 0 0 {name=p14 lab=tap[50]}
C {opin.sym} 900 -1020 0 0 {name=p15 lab=tap[49]}
C {opin.sym} 900 -1000 0 0 {name=p16 lab=tap[48]}
C {opin.sym} 900 -980 0 0 {name=p17 lab=tap[47]}
C {opin.sym} 900 -960 0 0 {name=p18 lab=tap[46]}
C {opin.sym} 900 -940 0 0 {name=p19 lab=tap[45]}
C {opin.sym} 900 -920 0 0 {name=p20 lab=tap[44]}
C {opin.sym} 900 -900 0 0 {name=p21 lab=tap[43]}
C {opin.sym} 900 -880 0 0 {name=p22 lab=tap[42]}
C {opin.sym} 900 -860 0 0 {name=p23 lab=tap[41]}
C {opin.sym} 900 -840 0 0 {name=p24 lab=tap[40]}
C {opin.sym} 900 -820 0 0 {name=p25 lab=tap[39]}
C {opin.sym} 900 -800 0 0 {name=p26 lab=tap[38]}
C {opin.sym} 900 -780 0 0 {name=p27 lab=tap[37]}
C {opin.sym} 900 -760 0 0 {name=p28 lab=tap[36]}
C {opin.sym} 900 -740 0 0 {name=p29 lab=tap[35]}
C {opin.sym} 900 -720 0 0 {name=p30 lab=tap[34]}
C {opin.sym} 900 -700 0 0 {name=p31 lab=tap[33]}
C {opin.sym} 900 -680 0 0 {name=p32 lab=tap[32]}
C {opin.sym} 900 -660 0 0 {name=p33 lab=tap[31]}
C {opin.sym} 900 -640 0 0 {name=p34 lab=tap[30]}
C {opin.sym} 900 -620 0 0 {name=p35 lab=tap[29]}
C {opin.sym} 900 -600 0 0 {name=p36 lab=tap[28]}
C {opin.sym} 900 -580 0 0 {name=p37 lab=tap[27]}
C {opin.sym} 900 -560 0 0 {name=p38 lab=tap[26]}
C {opin.sym} 900 -540 0 0 {name=p39 lab=tap[25]}
C {opin.sym} 900 -520 0 0 {name=p40 lab=tap[24]}
C {opin.sym} 900 -500 0 0 {name=p41 lab=tap[23]}
C {opin.sym} 900 -480 0 0 {name=p42 lab=tap[22]}
C {opin.sym} 900 -460 0 0 {name=p43 lab=tap[21]}
C {opin.sym} 900 -440 0 0 {name=p44 lab=tap[20]}
C {opin.sym} 900 -420 0 0 {name=p45 lab=tap[19]}
C {opin.sym} 900 -400 0 0 {name=p46 lab=tap[18]}
C {opin.sym} 900 -380 0 0 {name=p47 lab=tap[17]}
C {opin.sym} 900 -360 0 0 {name=p48 lab=tap[16]}
C {opin.sym} 900 -340 0 0 {name=p49 lab=tap[15]}
C {opin.sym} 900 -320 0 0 {name=p50 lab=tap[14]}
C {opin.sym} 900 -300 0 0 {name=p51 lab=tap[13]}
C {opin.sym} 900 -280 0 0 {name=p52 lab=tap[12]}
C {opin.sym} 900 -260 0 0 {name=p53 lab=tap[11]}
C {opin.sym} 900 -240 0 0 {name=p54 lab=tap[10]}
C {opin.sym} 900 -220 0 0 {name=p55 lab=tap[9]}
C {opin.sym} 900 -200 0 0 {name=p56 lab=tap[8]}
C {opin.sym} 900 -180 0 0 {name=p57 lab=tap[7]}
C {opin.sym} 900 -160 0 0 {name=p58 lab=tap[6]}
C {opin.sym} 900 -140 0 0 {name=p59 lab=tap[5]}
C {opin.sym} 900 -120 0 0 {name=p60 lab=tap[4]}
C {opin.sym} 900 -100 0 0 {name=p61 lab=tap[3]}
C {opin.sym} 900 -80 0 0 {name=p62 lab=tap[2]}
C {opin.sym} 900 -60 0 0 {name=p63 lab=tap[1]}
C {opin.sym} 900 -40 0 0 {name=p64 lab=tap[0]}
C {iopin.sym} 900 20 0 0 {name=p65 lab=vddq}
C {iopin.sym} 900 40 0 0 {name=p66 lab=vss}
T {Every resistor is a string of one unit rppd (w=5u l=0.56u b=0, about 43 ohm at tt).} -300 -420 0 0 0.2 0.2 {}
T {The 70 ohm.um head resistance of rppd has its own temperature coefficient and no sheet corner,} -300 -395 0 0 0.2 0.2 {}
T {so the top and bottom resistors are made of the same units to keep every tap ratio exact.} -300 -370 0 0 0.2 0.2 {}
T {167 units, about 7.2 kohm: 167 uA and 0.20 mW from VDDQ at 1.2 V, 0.1 pJ/bit at 2 Gb/s.} -300 -345 0 0 0.2 0.2 {}
T {top: 19 units, 0.114 VDDQ} 40 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -250 0 0 {name=Rtop[18:0] w=5e-6 l=0.56e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -280 0 0 {name=l67 sig_type=std_logic lab=vddq,top[18:1]}
C {lab_pin.sym} 0 -220 0 0 {name=l68 sig_type=std_logic lab=top[18:1],tap[63]}
T {steps: 63 units, VDDQ/167 = 0.599% a step} 40 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -50 0 0 {name=Rstep[62:0] w=5e-6 l=0.56e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -80 0 0 {name=l69 sig_type=std_logic lab=tap[63:1]}
C {lab_pin.sym} 0 -20 0 0 {name=l70 sig_type=std_logic lab=tap[62:0]}
T {bottom: 85 units, tap[0] = 85/167 = 0.509 VDDQ} 40 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 150 0 0 {name=Rbottom[84:0] w=5e-6 l=0.56e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 120 0 0 {name=l71 sig_type=std_logic lab=tap[0],bottom[84:1]}
C {lab_pin.sym} 0 180 0 0 {name=l72 sig_type=std_logic lab=bottom[84:1],vss}
