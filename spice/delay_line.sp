* Per-bit strobe delay line

* coarse decoder: one pass and one turn select for each of the first 15 double cells and the half cell
.subckt delay_decode c7 c6 c5 c4 c3 c2 c1 c0 fine2 fine1 fine0 pass0 pass1 pass2 pass3 pass4 pass5 pass6 pass7 pass8 pass9 pass10 pass11 pass12 pass13 pass14 turn0 turn1 turn2 turn3 turn4 turn5 turn6 turn7 turn8 turn9 turn10 turn11 turn12 turn13 turn14 pass_half turn_half vdd vss

* early copies of c7..c4, which rise at once and fall late
* A code step then passes through the larger of the two codes bit by bit, so a select that is
* passing before and after the step never drops. Upward hazards are filtered by the slow selects.
Xearly0 c4 early0 vdd vss delay_early
Xearly1 c5 early1 vdd vss delay_early
Xearly2 c6 early2 vdd vss delay_early
Xearly3 c7 early3 vdd vss delay_early

* slow selects, high while the coarse code (c7..c4) is at most i
Xturn0 early3 early2 early1 early0 select0 vdd vss delay_turn0
Xturn1 early3 early2 early1 select1 vdd vss delay_turn1
Xturn2 early3 early2 early1 early0 select2 vdd vss delay_turn2
Xturn3 early3 early2 select3 vdd vss delay_turn3
Xturn4 early3 early2 early1 early0 select4 vdd vss delay_turn4
Xturn5 early3 early2 early1 select5 vdd vss delay_turn5
Xturn6 early3 early2 early1 early0 select6 vdd vss delay_turn6
Xturn7 early3 select7 vdd vss delay_turn7
Xturn8 early3 early2 early1 early0 select8 vdd vss delay_turn8
Xturn9 early3 early2 early1 select9 vdd vss delay_turn9
Xturn10 early3 early2 early1 early0 select10 vdd vss delay_turn10
Xturn11 early3 early2 select11 vdd vss delay_turn11
Xturn12 early3 early2 early1 early0 select12 vdd vss delay_turn12
Xturn13 early3 early2 early1 select13 vdd vss delay_turn13
Xturn14 early3 early2 early1 early0 select14 vdd vss delay_turn14

* pass and turn selects, made before broken
Xselect0 select0 pass0 turn0 vdd vss delay_select
Xselect1 select1 pass1 turn1 vdd vss delay_select
Xselect2 select2 pass2 turn2 vdd vss delay_select
Xselect3 select3 pass3 turn3 vdd vss delay_select
Xselect4 select4 pass4 turn4 vdd vss delay_select
Xselect5 select5 pass5 turn5 vdd vss delay_select
Xselect6 select6 pass6 turn6 vdd vss delay_select
Xselect7 select7 pass7 turn7 vdd vss delay_select
Xselect8 select8 pass8 turn8 vdd vss delay_select
Xselect9 select9 pass9 turn9 vdd vss delay_select
Xselect10 select10 pass10 turn10 vdd vss delay_select
Xselect11 select11 pass11 turn11 vdd vss delay_select
Xselect12 select12 pass12 turn12 vdd vss delay_select
Xselect13 select13 pass13 turn13 vdd vss delay_select
Xselect14 select14 pass14 turn14 vdd vss delay_select

* half cell selects from late3, which switch at once
* On a step down across a double cell (240 to 239) the half cell then passes before the double cell turns.
Xturn_half late3 select_half vdd vss delay_half
Xselect_half select_half pass_half turn_half vdd vss delay_select

* settling window of a coarse step, and late copies of c2..c0 that stay high through it
* The turn selects take up to 2.7 ns at ss to move, and an edge that turned before the move still has
* to return. While eq4 or eq3 is low the fine code stays at 7 and the half cell keeps passing, so a
* boundary step passes through the larger code and no edge comes through early.
Xsettle c4 c3 late3 eq4 eq3 vdd vss delay_settle
Xhold0 c0 eq4 eq3 fine0 vdd vss delay_hold
Xhold1 c1 eq4 eq3 fine1 vdd vss delay_hold
Xhold2 c2 eq4 eq3 fine2 vdd vss delay_hold

* wire loads: early bits 60 um across the decoder, code inputs 20 um, fine bits 40 um to the fine stages
XCf0 fine0 vss cparasitic C=4f
XCf1 fine1 vss cparasitic C=4f
XCf2 fine2 vss cparasitic C=4f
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
* load on h: a turning coarse cell, as every double cell's forward output sees from the next cell
* It sits beside the half cell, so h carries only 1.5 um of wire; its outputs are left open.
Xdummy h dummy_next vss dummy_back vss vdd vdd vss delay_coarse
XCh_wire h vss cparasitic C=0.15f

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
.ends delay_chain

* c7..c3 coarse, c2..c0 fine
.subckt delay_line in out c7 c6 c5 c4 c3 c2 c1 c0 vdd vss
Xdecode c7 c6 c5 c4 c3 c2 c1 c0 fine2 fine1 fine0 pass0 pass1 pass2 pass3 pass4 pass5 pass6 pass7 pass8 pass9 pass10 pass11 pass12 pass13 pass14 turn0 turn1 turn2 turn3 turn4 turn5 turn6 turn7 turn8 turn9 turn10 turn11 turn12 turn13 turn14 pass_half turn_half vdd vss delay_decode
Xchain in out pass0 pass1 pass2 pass3 pass4 pass5 pass6 pass7 pass8 pass9 pass10 pass11 pass12 pass13 pass14 turn0 turn1 turn2 turn3 turn4 turn5 turn6 turn7 turn8 turn9 turn10 turn11 turn12 turn13 turn14 pass_half turn_half fine2 fine1 fine0 vdd vss delay_chain
XCc2 c2 vss cparasitic C=2f
XCc1 c1 vss cparasitic C=2f
XCc0 c0 vss cparasitic C=2f
.ends delay_line

* strobe through chain a, gate enable through chain b, one decoder for both
.subckt delay_line_pair in_a out_a in_b out_b c7 c6 c5 c4 c3 c2 c1 c0 vdd vss
Xdecode c7 c6 c5 c4 c3 c2 c1 c0 fine2 fine1 fine0 pass0 pass1 pass2 pass3 pass4 pass5 pass6 pass7 pass8 pass9 pass10 pass11 pass12 pass13 pass14 turn0 turn1 turn2 turn3 turn4 turn5 turn6 turn7 turn8 turn9 turn10 turn11 turn12 turn13 turn14 pass_half turn_half vdd vss delay_decode
Xchain_a in_a out_a pass0 pass1 pass2 pass3 pass4 pass5 pass6 pass7 pass8 pass9 pass10 pass11 pass12 pass13 pass14 turn0 turn1 turn2 turn3 turn4 turn5 turn6 turn7 turn8 turn9 turn10 turn11 turn12 turn13 turn14 pass_half turn_half fine2 fine1 fine0 vdd vss delay_chain
Xchain_b in_b out_b pass0 pass1 pass2 pass3 pass4 pass5 pass6 pass7 pass8 pass9 pass10 pass11 pass12 pass13 pass14 turn0 turn1 turn2 turn3 turn4 turn5 turn6 turn7 turn8 turn9 turn10 turn11 turn12 turn13 turn14 pass_half turn_half fine2 fine1 fine0 vdd vss delay_chain
XCc2 c2 vss cparasitic C=4f
XCc1 c1 vss cparasitic C=4f
XCc0 c0 vss cparasitic C=4f
.ends delay_line_pair
