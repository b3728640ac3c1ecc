* Per-bit strobe delay line

* early copy of a code bit: the slow first stage delays only the falling output
.subckt delay_early a y vdd vss
XMN1 yb a vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMP1 yb a vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMN2 y yb vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMP2 y yb vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
.ends delay_early

* inverter with a raised threshold: weak, long NMOS
.subckt delay_threshold a y vdd vss
XMN y a vss vss sg13_lv_nmos w=0.15u l=0.4u ng=1 m=1
XMP y a vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
.ends delay_threshold

* coarse decoder: one pass and one turn select for each of the first 15 double cells and the half cell
.subckt delay_decode c7 c6 c5 c4 c3 pass0 pass1 pass2 pass3 pass4 pass5 pass6 pass7 pass8 pass9 pass10 pass11 pass12 pass13 pass14 turn0 turn1 turn2 turn3 turn4 turn5 turn6 turn7 turn8 turn9 turn10 turn11 turn12 turn13 turn14 pass_half turn_half vdd vss

* early copies of c7..c4, which rise at once and fall late
* A code step then passes through the larger of the two codes bit by bit, so a select that is
* passing before and after the step never drops. Upward hazards are filtered by the slow turn selects.
Xearly0 c4 early0 vdd vss delay_early
Xearly1 c5 early1 vdd vss delay_early
Xearly2 c6 early2 vdd vss delay_early
Xearly3 c7 early3 vdd vss delay_early

* turn selects, high while the coarse code (c7..c4) is at most i
* The long foot NMOS makes them fall slowly, so the pass select (an inverter with a raised threshold)
* rises before the turn gate lets go. Cell i then passes through its safe overlap state.
* turn0 = not (e3+(e2+(e1+e0)))
XMQ0N1 turn0 early3 q0_foot vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMQ0N2 turn0 early2 q0_foot vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMQ0N3 turn0 early1 q0_foot vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMQ0N4 turn0 early0 q0_foot vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMQ0F q0_foot vdd vss vss sg13_lv_nmos w=0.15u l=4.0u ng=1 m=1
XMQ0P5 vdd early3 q0_p1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMQ0P6 q0_p1 early2 q0_p2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMQ0P7 q0_p2 early1 q0_p3 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMQ0P8 q0_p3 early0 turn0 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
* turn1 = not (e3+(e2+e1))
XMQ1N1 turn1 early3 q1_foot vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMQ1N2 turn1 early2 q1_foot vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMQ1N3 turn1 early1 q1_foot vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMQ1F q1_foot vdd vss vss sg13_lv_nmos w=0.15u l=4.0u ng=1 m=1
XMQ1P4 vdd early3 q1_p1 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XMQ1P5 q1_p1 early2 q1_p2 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XMQ1P6 q1_p2 early1 turn1 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
* turn2 = not (e3+(e2+e1.e0))
XMQ2N1 turn2 early3 q2_foot vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMQ2N2 turn2 early2 q2_foot vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMQ2N3 turn2 early1 q2_n1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMQ2N4 q2_n1 early0 q2_foot vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMQ2F q2_foot vdd vss vss sg13_lv_nmos w=0.15u l=4.0u ng=1 m=1
XMQ2P5 vdd early3 q2_p2 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XMQ2P6 q2_p2 early2 q2_p3 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XMQ2P7 q2_p3 early1 turn2 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XMQ2P8 q2_p3 early0 turn2 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
* turn3 = not (e3+e2)
XMQ3N1 turn3 early3 q3_foot vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMQ3N2 turn3 early2 q3_foot vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMQ3F q3_foot vdd vss vss sg13_lv_nmos w=0.15u l=4.0u ng=1 m=1
XMQ3P3 vdd early3 q3_p1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMQ3P4 q3_p1 early2 turn3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* turn4 = not (e3+e2.(e1+e0))
XMQ4N1 turn4 early3 q4_foot vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMQ4N2 turn4 early2 q4_n1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMQ4N3 q4_n1 early1 q4_foot vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMQ4N4 q4_n1 early0 q4_foot vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMQ4F q4_foot vdd vss vss sg13_lv_nmos w=0.15u l=4.0u ng=1 m=1
XMQ4P5 vdd early3 q4_p2 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XMQ4P6 q4_p2 early2 turn4 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XMQ4P7 q4_p2 early1 q4_p3 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XMQ4P8 q4_p3 early0 turn4 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
* turn5 = not (e3+e2.e1)
XMQ5N1 turn5 early3 q5_foot vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMQ5N2 turn5 early2 q5_n1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMQ5N3 q5_n1 early1 q5_foot vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMQ5F q5_foot vdd vss vss sg13_lv_nmos w=0.15u l=4.0u ng=1 m=1
XMQ5P4 vdd early3 q5_p2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMQ5P5 q5_p2 early2 turn5 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMQ5P6 q5_p2 early1 turn5 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* turn6 = not (e3+e2.e1.e0)
XMQ6N1 turn6 early3 q6_foot vss sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XMQ6N2 turn6 early2 q6_n1 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XMQ6N3 q6_n1 early1 q6_n2 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XMQ6N4 q6_n2 early0 q6_foot vss sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XMQ6F q6_foot vdd vss vss sg13_lv_nmos w=0.15u l=4.0u ng=1 m=1
XMQ6P5 vdd early3 q6_p3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMQ6P6 q6_p3 early2 turn6 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMQ6P7 q6_p3 early1 turn6 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMQ6P8 q6_p3 early0 turn6 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* turn7 = not (e3)
XMQ7N1 turn7 early3 q7_foot vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMQ7F q7_foot vdd vss vss sg13_lv_nmos w=0.15u l=4.0u ng=1 m=1
XMQ7P2 vdd early3 turn7 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
* turn8 = not (e3.(e2+(e1+e0)))
XMQ8N1 turn8 early3 q8_n1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMQ8N2 q8_n1 early2 q8_foot vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMQ8N3 q8_n1 early1 q8_foot vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMQ8N4 q8_n1 early0 q8_foot vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMQ8F q8_foot vdd vss vss sg13_lv_nmos w=0.15u l=4.0u ng=1 m=1
XMQ8P5 vdd early3 turn8 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XMQ8P6 vdd early2 q8_p2 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XMQ8P7 q8_p2 early1 q8_p3 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XMQ8P8 q8_p3 early0 turn8 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
* turn9 = not (e3.(e2+e1))
XMQ9N1 turn9 early3 q9_n1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMQ9N2 q9_n1 early2 q9_foot vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMQ9N3 q9_n1 early1 q9_foot vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMQ9F q9_foot vdd vss vss sg13_lv_nmos w=0.15u l=4.0u ng=1 m=1
XMQ9P4 vdd early3 turn9 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMQ9P5 vdd early2 q9_p2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMQ9P6 q9_p2 early1 turn9 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* turn10 = not (e3.(e2+e1.e0))
XMQ10N1 turn10 early3 q10_n1 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XMQ10N2 q10_n1 early2 q10_foot vss sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XMQ10N3 q10_n1 early1 q10_n2 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XMQ10N4 q10_n2 early0 q10_foot vss sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XMQ10F q10_foot vdd vss vss sg13_lv_nmos w=0.15u l=4.0u ng=1 m=1
XMQ10P5 vdd early3 turn10 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMQ10P6 vdd early2 q10_p3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMQ10P7 q10_p3 early1 turn10 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMQ10P8 q10_p3 early0 turn10 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* turn11 = not (e3.e2)
XMQ11N1 turn11 early3 q11_n1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMQ11N2 q11_n1 early2 q11_foot vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMQ11F q11_foot vdd vss vss sg13_lv_nmos w=0.15u l=4.0u ng=1 m=1
XMQ11P3 vdd early3 turn11 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMQ11P4 vdd early2 turn11 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
* turn12 = not (e3.e2.(e1+e0))
XMQ12N1 turn12 early3 q12_n1 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XMQ12N2 q12_n1 early2 q12_n2 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XMQ12N3 q12_n2 early1 q12_foot vss sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XMQ12N4 q12_n2 early0 q12_foot vss sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XMQ12F q12_foot vdd vss vss sg13_lv_nmos w=0.15u l=4.0u ng=1 m=1
XMQ12P5 vdd early3 turn12 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMQ12P6 vdd early2 turn12 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMQ12P7 vdd early1 q12_p3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMQ12P8 q12_p3 early0 turn12 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* turn13 = not (e3.e2.e1)
XMQ13N1 turn13 early3 q13_n1 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XMQ13N2 q13_n1 early2 q13_n2 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XMQ13N3 q13_n2 early1 q13_foot vss sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XMQ13F q13_foot vdd vss vss sg13_lv_nmos w=0.15u l=4.0u ng=1 m=1
XMQ13P4 vdd early3 turn13 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMQ13P5 vdd early2 turn13 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMQ13P6 vdd early1 turn13 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
* turn14 = not (e3.e2.e1.e0)
XMQ14N1 turn14 early3 q14_n1 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XMQ14N2 q14_n1 early2 q14_n2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XMQ14N3 q14_n2 early1 q14_n3 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XMQ14N4 q14_n3 early0 q14_foot vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XMQ14F q14_foot vdd vss vss sg13_lv_nmos w=0.15u l=4.0u ng=1 m=1
XMQ14P5 vdd early3 turn14 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMQ14P6 vdd early2 turn14 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMQ14P7 vdd early1 turn14 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMQ14P8 vdd early0 turn14 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1

* pass selects
Xpass0 turn0 pass0 vdd vss delay_threshold
Xpass1 turn1 pass1 vdd vss delay_threshold
Xpass2 turn2 pass2 vdd vss delay_threshold
Xpass3 turn3 pass3 vdd vss delay_threshold
Xpass4 turn4 pass4 vdd vss delay_threshold
Xpass5 turn5 pass5 vdd vss delay_threshold
Xpass6 turn6 pass6 vdd vss delay_threshold
Xpass7 turn7 pass7 vdd vss delay_threshold
Xpass8 turn8 pass8 vdd vss delay_threshold
Xpass9 turn9 pass9 vdd vss delay_threshold
Xpass10 turn10 pass10 vdd vss delay_threshold
Xpass11 turn11 pass11 vdd vss delay_threshold
Xpass12 turn12 pass12 vdd vss delay_threshold
Xpass13 turn13 pass13 vdd vss delay_threshold
Xpass14 turn14 pass14 vdd vss delay_threshold

* half cell selects from c3, slow fall as above
XMHN turn_half c3 half_foot vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMHF half_foot vdd vss vss sg13_lv_nmos w=0.15u l=4.0u ng=1 m=1
XMHP turn_half c3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
Xpass_half turn_half pass_half vdd vss delay_threshold

* wire loads: early bits 60 um across the decoder, code inputs 20 um
XCe0 early0 vss cparasitic C=6f
XCe1 early1 vss cparasitic C=6f
XCe2 early2 vss cparasitic C=6f
XCe3 early3 vss cparasitic C=6f
XCc7 c7 vss cparasitic C=2f
XCc6 c6 vss cparasitic C=2f
XCc5 c5 vss cparasitic C=2f
XCc4 c4 vss cparasitic C=2f
XCc3 c3 vss cparasitic C=2f
.ends delay_decode

* one chain: 16 double coarse cells, the half cell and the fine stage
.subckt delay_chain in out pass0 pass1 pass2 pass3 pass4 pass5 pass6 pass7 pass8 pass9 pass10 pass11 pass12 pass13 pass14 turn0 turn1 turn2 turn3 turn4 turn5 turn6 turn7 turn8 turn9 turn10 turn11 turn12 turn13 turn14 pass_half turn_half c2 c1 c0 vdd vss

* double cells, the last one always turns
Xcell0 in x1 r1 r0 pass0 turn0 vdd vss delay_coarse
Xcell1 x1 x2 r2 r1 pass1 turn1 vdd vss delay_coarse
Xcell2 x2 x3 r3 r2 pass2 turn2 vdd vss delay_coarse
Xcell3 x3 x4 r4 r3 pass3 turn3 vdd vss delay_coarse
Xcell4 x4 x5 r5 r4 pass4 turn4 vdd vss delay_coarse
Xcell5 x5 x6 r6 r5 pass5 turn5 vdd vss delay_coarse
Xcell6 x6 x7 r7 r6 pass6 turn6 vdd vss delay_coarse
Xcell7 x7 x8 r8 r7 pass7 turn7 vdd vss delay_coarse
Xcell8 x8 x9 r9 r8 pass8 turn8 vdd vss delay_coarse
Xcell9 x9 x10 r10 r9 pass9 turn9 vdd vss delay_coarse
Xcell10 x10 x11 r11 r10 pass10 turn10 vdd vss delay_coarse
Xcell11 x11 x12 r12 r11 pass11 turn11 vdd vss delay_coarse
Xcell12 x12 x13 r13 r12 pass12 turn12 vdd vss delay_coarse
Xcell13 x13 x14 r14 r13 pass13 turn13 vdd vss delay_coarse
Xcell14 x14 x15 r15 r14 pass14 turn14 vdd vss delay_coarse
Xcell15 x15 x16 vss r15 vss vdd vdd vss delay_coarse

* half cell: its own forward output is its return input, so passing adds one NAND pair
Xhalf r0 h h hout pass_half turn_half vdd vss delay_coarse
* dummy gate load on h for the input load that every double cell sees from the next cell
XMDN vss h vss vss sg13_lv_nmos w=1.0u l=0.13u ng=2 m=1
XMDP vdd h vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=2 m=1

* fine stage
Xfine hout out c2 c1 c0 vdd vss delay_fine

* wire loads: 6 um between cells, 20 um select lines, 50 um output
XCx1 x1 vss cparasitic C=0.6f
XCx2 x2 vss cparasitic C=0.6f
XCx3 x3 vss cparasitic C=0.6f
XCx4 x4 vss cparasitic C=0.6f
XCx5 x5 vss cparasitic C=0.6f
XCx6 x6 vss cparasitic C=0.6f
XCx7 x7 vss cparasitic C=0.6f
XCx8 x8 vss cparasitic C=0.6f
XCx9 x9 vss cparasitic C=0.6f
XCx10 x10 vss cparasitic C=0.6f
XCx11 x11 vss cparasitic C=0.6f
XCx12 x12 vss cparasitic C=0.6f
XCx13 x13 vss cparasitic C=0.6f
XCx14 x14 vss cparasitic C=0.6f
XCx15 x15 vss cparasitic C=0.6f
XCx16 x16 vss cparasitic C=0.6f
XCr0 r0 vss cparasitic C=0.6f
XCr1 r1 vss cparasitic C=0.6f
XCr2 r2 vss cparasitic C=0.6f
XCr3 r3 vss cparasitic C=0.6f
XCr4 r4 vss cparasitic C=0.6f
XCr5 r5 vss cparasitic C=0.6f
XCr6 r6 vss cparasitic C=0.6f
XCr7 r7 vss cparasitic C=0.6f
XCr8 r8 vss cparasitic C=0.6f
XCr9 r9 vss cparasitic C=0.6f
XCr10 r10 vss cparasitic C=0.6f
XCr11 r11 vss cparasitic C=0.6f
XCr12 r12 vss cparasitic C=0.6f
XCr13 r13 vss cparasitic C=0.6f
XCr14 r14 vss cparasitic C=0.6f
XCr15 r15 vss cparasitic C=0.6f
XCp0 pass0 vss cparasitic C=2f
XCt0 turn0 vss cparasitic C=2f
XCp1 pass1 vss cparasitic C=2f
XCt1 turn1 vss cparasitic C=2f
XCp2 pass2 vss cparasitic C=2f
XCt2 turn2 vss cparasitic C=2f
XCp3 pass3 vss cparasitic C=2f
XCt3 turn3 vss cparasitic C=2f
XCp4 pass4 vss cparasitic C=2f
XCt4 turn4 vss cparasitic C=2f
XCp5 pass5 vss cparasitic C=2f
XCt5 turn5 vss cparasitic C=2f
XCp6 pass6 vss cparasitic C=2f
XCt6 turn6 vss cparasitic C=2f
XCp7 pass7 vss cparasitic C=2f
XCt7 turn7 vss cparasitic C=2f
XCp8 pass8 vss cparasitic C=2f
XCt8 turn8 vss cparasitic C=2f
XCp9 pass9 vss cparasitic C=2f
XCt9 turn9 vss cparasitic C=2f
XCp10 pass10 vss cparasitic C=2f
XCt10 turn10 vss cparasitic C=2f
XCp11 pass11 vss cparasitic C=2f
XCt11 turn11 vss cparasitic C=2f
XCp12 pass12 vss cparasitic C=2f
XCt12 turn12 vss cparasitic C=2f
XCp13 pass13 vss cparasitic C=2f
XCt13 turn13 vss cparasitic C=2f
XCp14 pass14 vss cparasitic C=2f
XCt14 turn14 vss cparasitic C=2f
XCph pass_half vss cparasitic C=2f
XCth turn_half vss cparasitic C=2f
XCh hout vss cparasitic C=1f
XCout out vss cparasitic C=5f
.ends delay_chain

* c7..c3 coarse, c2..c0 fine
.subckt delay_line in out c7 c6 c5 c4 c3 c2 c1 c0 vdd vss
Xdecode c7 c6 c5 c4 c3 pass0 pass1 pass2 pass3 pass4 pass5 pass6 pass7 pass8 pass9 pass10 pass11 pass12 pass13 pass14 turn0 turn1 turn2 turn3 turn4 turn5 turn6 turn7 turn8 turn9 turn10 turn11 turn12 turn13 turn14 pass_half turn_half vdd vss delay_decode
Xchain in out pass0 pass1 pass2 pass3 pass4 pass5 pass6 pass7 pass8 pass9 pass10 pass11 pass12 pass13 pass14 turn0 turn1 turn2 turn3 turn4 turn5 turn6 turn7 turn8 turn9 turn10 turn11 turn12 turn13 turn14 pass_half turn_half c2 c1 c0 vdd vss delay_chain
XCc2 c2 vss cparasitic C=2f
XCc1 c1 vss cparasitic C=2f
XCc0 c0 vss cparasitic C=2f
.ends delay_line

* strobe through chain a, gate enable through chain b, one decoder for both
.subckt delay_line_pair in_a out_a in_b out_b c7 c6 c5 c4 c3 c2 c1 c0 vdd vss
Xdecode c7 c6 c5 c4 c3 pass0 pass1 pass2 pass3 pass4 pass5 pass6 pass7 pass8 pass9 pass10 pass11 pass12 pass13 pass14 turn0 turn1 turn2 turn3 turn4 turn5 turn6 turn7 turn8 turn9 turn10 turn11 turn12 turn13 turn14 pass_half turn_half vdd vss delay_decode
Xchain_a in_a out_a pass0 pass1 pass2 pass3 pass4 pass5 pass6 pass7 pass8 pass9 pass10 pass11 pass12 pass13 pass14 turn0 turn1 turn2 turn3 turn4 turn5 turn6 turn7 turn8 turn9 turn10 turn11 turn12 turn13 turn14 pass_half turn_half c2 c1 c0 vdd vss delay_chain
Xchain_b in_b out_b pass0 pass1 pass2 pass3 pass4 pass5 pass6 pass7 pass8 pass9 pass10 pass11 pass12 pass13 pass14 turn0 turn1 turn2 turn3 turn4 turn5 turn6 turn7 turn8 turn9 turn10 turn11 turn12 turn13 turn14 pass_half turn_half c2 c1 c0 vdd vss delay_chain
XCc2 c2 vss cparasitic C=4f
XCc1 c1 vss cparasitic C=4f
XCc0 c0 vss cparasitic C=4f
.ends delay_line_pair
