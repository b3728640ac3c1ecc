* Per-bit strobe delay line

.subckt inv a y vdd vss wp=0.6u wn=0.4u
XMP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
XMN y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
.ends

.subckt and2 a b y vdd vss
XMP1 yb a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMP2 yb b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN1 yb a mid vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMN2 mid b vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
Xout yb y vdd vss inv
.ends

.subckt or2 a b y vdd vss
XMP1 mid a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMP2 yb b mid vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMN1 yb a vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMN2 yb b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
Xout yb y vdd vss inv
.ends

* sel<i> is high while the coarse code exceeds i, so the cells below the code pass and the cell at the code turns around
.subckt coarse_decode k4 k3 k2 k1 k0 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 vdd vss
Xor1 k1 k0 g1_0 vdd vss or2
Xor2 k2 g1_0 g2_0 vdd vss or2
Xor3 k3 g2_0 g3_0 vdd vss or2
Xor4 k4 g3_0 sel0 vdd vss or2
Xor5 k2 k1 g2_1 vdd vss or2
Xor6 k3 g2_1 g3_1 vdd vss or2
Xor7 k4 g3_1 sel1 vdd vss or2
Xand8 k1 k0 g1_2 vdd vss and2
Xor9 k2 g1_2 g2_2 vdd vss or2
Xor10 k3 g2_2 g3_2 vdd vss or2
Xor11 k4 g3_2 sel2 vdd vss or2
Xor12 k3 k2 g3_3 vdd vss or2
Xor13 k4 g3_3 sel3 vdd vss or2
Xand14 k2 g1_0 g2_4 vdd vss and2
Xor15 k3 g2_4 g3_4 vdd vss or2
Xor16 k4 g3_4 sel4 vdd vss or2
Xand17 k2 k1 g2_5 vdd vss and2
Xor18 k3 g2_5 g3_5 vdd vss or2
Xor19 k4 g3_5 sel5 vdd vss or2
Xand20 k2 g1_2 g2_6 vdd vss and2
Xor21 k3 g2_6 g3_6 vdd vss or2
Xor22 k4 g3_6 sel6 vdd vss or2
Xor23 k4 k3 sel7 vdd vss or2
Xand24 k3 g2_0 g3_8 vdd vss and2
Xor25 k4 g3_8 sel8 vdd vss or2
Xand26 k3 g2_1 g3_9 vdd vss and2
Xor27 k4 g3_9 sel9 vdd vss or2
Xand28 k3 g2_2 g3_10 vdd vss and2
Xor29 k4 g3_10 sel10 vdd vss or2
Xand30 k3 k2 g3_11 vdd vss and2
Xor31 k4 g3_11 sel11 vdd vss or2
Xand32 k3 g2_4 g3_12 vdd vss and2
Xor33 k4 g3_12 sel12 vdd vss or2
Xand34 k3 g2_5 g3_13 vdd vss and2
Xor35 k4 g3_13 sel13 vdd vss or2
Xand36 k3 g2_6 g3_14 vdd vss and2
Xor37 k4 g3_14 sel14 vdd vss or2
Xand38 k4 g3_0 sel16 vdd vss and2
Xand39 k4 g3_1 sel17 vdd vss and2
Xand40 k4 g3_2 sel18 vdd vss and2
Xand41 k4 g3_3 sel19 vdd vss and2
Xand42 k4 g3_4 sel20 vdd vss and2
Xand43 k4 g3_5 sel21 vdd vss and2
Xand44 k4 g3_6 sel22 vdd vss and2
Xand45 k4 k3 sel23 vdd vss and2
Xand46 k4 g3_8 sel24 vdd vss and2
Xand47 k4 g3_9 sel25 vdd vss and2
Xand48 k4 g3_10 sel26 vdd vss and2
Xand49 k4 g3_11 sel27 vdd vss and2
Xand50 k4 g3_12 sel28 vdd vss and2
Xand51 k4 g3_13 sel29 vdd vss and2
Xand52 k4 g3_14 sel30 vdd vss and2
* give sel15 a driver of its own
Xa15 k4 selb15 vdd vss inv
Xb15 selb15 sel15 vdd vss inv
.ends

.subckt delay_line in out c7 c6 c5 c4 c3 c2 c1 c0 vdd vss

* buffer the code inputs
Xcb0 c3 kb0 vdd vss inv
Xck0 kb0 k0 vdd vss inv wp=1.2u wn=0.8u
XCk0 k0 vss cparasitic C=10f
XCb0 c3 vss cparasitic C=2f
Xcb1 c4 kb1 vdd vss inv
Xck1 kb1 k1 vdd vss inv wp=1.2u wn=0.8u
XCk1 k1 vss cparasitic C=10f
XCb1 c4 vss cparasitic C=2f
Xcb2 c5 kb2 vdd vss inv
Xck2 kb2 k2 vdd vss inv wp=1.2u wn=0.8u
XCk2 k2 vss cparasitic C=10f
XCb2 c5 vss cparasitic C=2f
Xcb3 c6 kb3 vdd vss inv
Xck3 kb3 k3 vdd vss inv wp=1.2u wn=0.8u
XCk3 k3 vss cparasitic C=10f
XCb3 c6 vss cparasitic C=2f
Xcb4 c7 kb4 vdd vss inv
Xck4 kb4 k4 vdd vss inv wp=1.2u wn=0.8u
XCk4 k4 vss cparasitic C=10f
XCb4 c7 vss cparasitic C=2f
XCc2 c2 vss cparasitic C=2f
XCc1 c1 vss cparasitic C=2f
XCc0 c0 vss cparasitic C=2f

* decode the coarse code
Xdecode k4 k3 k2 k1 k0 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 vdd vss coarse_decode

* invert the input so that out is in delayed
XCin in vss cparasitic C=2f
Xinput in x0 vdd vss inv wp=2u wn=1u

* chain the coarse cells, the last one always turns around
Xcell0 x0 x1 r1 r0 sel0 vdd vss delay_coarse
Xcell1 x1 x2 r2 r1 sel1 vdd vss delay_coarse
Xcell2 x2 x3 r3 r2 sel2 vdd vss delay_coarse
Xcell3 x3 x4 r4 r3 sel3 vdd vss delay_coarse
Xcell4 x4 x5 r5 r4 sel4 vdd vss delay_coarse
Xcell5 x5 x6 r6 r5 sel5 vdd vss delay_coarse
Xcell6 x6 x7 r7 r6 sel6 vdd vss delay_coarse
Xcell7 x7 x8 r8 r7 sel7 vdd vss delay_coarse
Xcell8 x8 x9 r9 r8 sel8 vdd vss delay_coarse
Xcell9 x9 x10 r10 r9 sel9 vdd vss delay_coarse
Xcell10 x10 x11 r11 r10 sel10 vdd vss delay_coarse
Xcell11 x11 x12 r12 r11 sel11 vdd vss delay_coarse
Xcell12 x12 x13 r13 r12 sel12 vdd vss delay_coarse
Xcell13 x13 x14 r14 r13 sel13 vdd vss delay_coarse
Xcell14 x14 x15 r15 r14 sel14 vdd vss delay_coarse
Xcell15 x15 x16 r16 r15 sel15 vdd vss delay_coarse
Xcell16 x16 x17 r17 r16 sel16 vdd vss delay_coarse
Xcell17 x17 x18 r18 r17 sel17 vdd vss delay_coarse
Xcell18 x18 x19 r19 r18 sel18 vdd vss delay_coarse
Xcell19 x19 x20 r20 r19 sel19 vdd vss delay_coarse
Xcell20 x20 x21 r21 r20 sel20 vdd vss delay_coarse
Xcell21 x21 x22 r22 r21 sel21 vdd vss delay_coarse
Xcell22 x22 x23 r23 r22 sel22 vdd vss delay_coarse
Xcell23 x23 x24 r24 r23 sel23 vdd vss delay_coarse
Xcell24 x24 x25 r25 r24 sel24 vdd vss delay_coarse
Xcell25 x25 x26 r26 r25 sel25 vdd vss delay_coarse
Xcell26 x26 x27 r27 r26 sel26 vdd vss delay_coarse
Xcell27 x27 x28 r28 r27 sel27 vdd vss delay_coarse
Xcell28 x28 x29 r29 r28 sel28 vdd vss delay_coarse
Xcell29 x29 x30 r30 r29 sel29 vdd vss delay_coarse
Xcell30 x30 x31 r31 r30 sel30 vdd vss delay_coarse
Xcell31 x31 x32 vss r31 vss vdd vss delay_coarse

* add wire loads, 10 um between cells, 20 um select lines, 100 um code lines
XCx0 x0 vss cparasitic C=1f
XCx1 x1 vss cparasitic C=1f
XCx2 x2 vss cparasitic C=1f
XCx3 x3 vss cparasitic C=1f
XCx4 x4 vss cparasitic C=1f
XCx5 x5 vss cparasitic C=1f
XCx6 x6 vss cparasitic C=1f
XCx7 x7 vss cparasitic C=1f
XCx8 x8 vss cparasitic C=1f
XCx9 x9 vss cparasitic C=1f
XCx10 x10 vss cparasitic C=1f
XCx11 x11 vss cparasitic C=1f
XCx12 x12 vss cparasitic C=1f
XCx13 x13 vss cparasitic C=1f
XCx14 x14 vss cparasitic C=1f
XCx15 x15 vss cparasitic C=1f
XCx16 x16 vss cparasitic C=1f
XCx17 x17 vss cparasitic C=1f
XCx18 x18 vss cparasitic C=1f
XCx19 x19 vss cparasitic C=1f
XCx20 x20 vss cparasitic C=1f
XCx21 x21 vss cparasitic C=1f
XCx22 x22 vss cparasitic C=1f
XCx23 x23 vss cparasitic C=1f
XCx24 x24 vss cparasitic C=1f
XCx25 x25 vss cparasitic C=1f
XCx26 x26 vss cparasitic C=1f
XCx27 x27 vss cparasitic C=1f
XCx28 x28 vss cparasitic C=1f
XCx29 x29 vss cparasitic C=1f
XCx30 x30 vss cparasitic C=1f
XCx31 x31 vss cparasitic C=1f
XCx32 x32 vss cparasitic C=1f
XCr0 r0 vss cparasitic C=1f
XCr1 r1 vss cparasitic C=1f
XCr2 r2 vss cparasitic C=1f
XCr3 r3 vss cparasitic C=1f
XCr4 r4 vss cparasitic C=1f
XCr5 r5 vss cparasitic C=1f
XCr6 r6 vss cparasitic C=1f
XCr7 r7 vss cparasitic C=1f
XCr8 r8 vss cparasitic C=1f
XCr9 r9 vss cparasitic C=1f
XCr10 r10 vss cparasitic C=1f
XCr11 r11 vss cparasitic C=1f
XCr12 r12 vss cparasitic C=1f
XCr13 r13 vss cparasitic C=1f
XCr14 r14 vss cparasitic C=1f
XCr15 r15 vss cparasitic C=1f
XCr16 r16 vss cparasitic C=1f
XCr17 r17 vss cparasitic C=1f
XCr18 r18 vss cparasitic C=1f
XCr19 r19 vss cparasitic C=1f
XCr20 r20 vss cparasitic C=1f
XCr21 r21 vss cparasitic C=1f
XCr22 r22 vss cparasitic C=1f
XCr23 r23 vss cparasitic C=1f
XCr24 r24 vss cparasitic C=1f
XCr25 r25 vss cparasitic C=1f
XCr26 r26 vss cparasitic C=1f
XCr27 r27 vss cparasitic C=1f
XCr28 r28 vss cparasitic C=1f
XCr29 r29 vss cparasitic C=1f
XCr30 r30 vss cparasitic C=1f
XCr31 r31 vss cparasitic C=1f
XCs0 sel0 vss cparasitic C=2f
XCs1 sel1 vss cparasitic C=2f
XCs2 sel2 vss cparasitic C=2f
XCs3 sel3 vss cparasitic C=2f
XCs4 sel4 vss cparasitic C=2f
XCs5 sel5 vss cparasitic C=2f
XCs6 sel6 vss cparasitic C=2f
XCs7 sel7 vss cparasitic C=2f
XCs8 sel8 vss cparasitic C=2f
XCs9 sel9 vss cparasitic C=2f
XCs10 sel10 vss cparasitic C=2f
XCs11 sel11 vss cparasitic C=2f
XCs12 sel12 vss cparasitic C=2f
XCs13 sel13 vss cparasitic C=2f
XCs14 sel14 vss cparasitic C=2f
XCs15 sel15 vss cparasitic C=2f
XCs16 sel16 vss cparasitic C=2f
XCs17 sel17 vss cparasitic C=2f
XCs18 sel18 vss cparasitic C=2f
XCs19 sel19 vss cparasitic C=2f
XCs20 sel20 vss cparasitic C=2f
XCs21 sel21 vss cparasitic C=2f
XCs22 sel22 vss cparasitic C=2f
XCs23 sel23 vss cparasitic C=2f
XCs24 sel24 vss cparasitic C=2f
XCs25 sel25 vss cparasitic C=2f
XCs26 sel26 vss cparasitic C=2f
XCs27 sel27 vss cparasitic C=2f
XCs28 sel28 vss cparasitic C=2f
XCs29 sel29 vss cparasitic C=2f
XCs30 sel30 vss cparasitic C=2f

* add the fine stage and the output wire, 50 um
Xfine r0 out c2 c1 c0 vdd vss delay_fine
XCout out vss cparasitic C=5f
.ends
