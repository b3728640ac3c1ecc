* Drawn delay cells across the coarse-to-fine boundaries

* strobe and code schedule
.param period=1n start=0.5n edge=50p hold=8n fill=2n first=224 last=255
.param lead={start + fill + period/4 - hold}

* decoder gates, which stay schematic
.include $ROOT/build/wrapped/delay_early.spice
.include $ROOT/build/wrapped/delay_turn14.spice
.include $ROOT/build/wrapped/delay_half.spice
.include $ROOT/build/wrapped/delay_select.spice
.include $ROOT/build/wrapped/delay_hold.spice
.include $ROOT/build/wrapped/delay_settle.spice
.include $ROOT/build/wrapped/strobe_phases.spice

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* strobe through the source impedance
Vin source 0 pulse(0 {vdd} {start - edge/2} {edge} {edge} {period/2 - edge} {period})
Rin source in 50

* code bits 0 to 2 count up from the first code, one count a hold
Vc0 code0 0 pulse(0 {vdd} {lead + hold - edge/2} {edge} {edge} {hold - edge} {2*hold})
Vc1 code1 0 pulse(0 {vdd} {lead + 2*hold - edge/2} {edge} {edge} {2*hold - edge} {4*hold})
Vc2 code2 0 pulse(0 {vdd} {lead + 4*hold - edge/2} {edge} {edge} {4*hold - edge} {8*hold})
Rc0 code0 c0 50
Rc1 code1 c1 50
Rc2 code2 c2 50

* the line's own decoder for cell 14 and the half cell; code bits 5 to 7 stay high
Vc3 code3 0 pulse(0 {vdd} {lead + 8*hold - edge/2} {edge} {edge} {8*hold - edge} {16*hold})
Vc4 code4 0 pulse(0 {vdd} {lead + 16*hold - edge/2} {edge} {edge} {100*hold} {200*hold})
Rc3 code3 c3 50
Rc4 code4 c4 50
Xearly0 c4 early0 vdd vss delay_early
Xearly1 vdd early1 vdd vss delay_early
Xearly2 vdd early2 vdd vss delay_early
Xearly3 vdd early3 vdd vss delay_early
Xturn14 early3 early2 early1 early0 select14 vdd vss delay_turn14
Xselect14 select14 pass14 turn14 vdd vss delay_select
Xsettle c4 c3 late3 eq4 eq3 vdd vss delay_settle
Xturn_half late3 select_half vdd vss delay_half
Xselect_half select_half pass_half turn_half vdd vss delay_select
Xhold0 c0 eq4 eq3 fine0 vdd vss delay_hold
Xhold1 c1 eq4 eq3 fine1 vdd vss delay_hold
Xhold2 c2 eq4 eq3 fine2 vdd vss delay_hold

* cells 12 and 13 pass, as every cell before the turn point does
X12 in x13 r13 r12 vdd vss vdd vss delay_coarse
X13 x13 x14 r14 r13 vdd vss vdd vss delay_coarse

* last two double cells, the last one always turns
X14 x14 x15 r15 r14 pass14 turn14 vdd vss delay_coarse
X15 x15 x16 vss r15 vss vdd vdd vss delay_coarse

* half cell, its turning neighbour as the load on h, and the fine stage
Xhalf r12 h h hout pass_half turn_half vdd vss delay_coarse
Xdummy h dummy_next vss dummy_back vss vdd vdd vss delay_coarse
Xfine hout out fine2 fine1 fine0 vdd vss delay_fine

* restoring buffer and the two phase stages
Xphases out strobe strobe_b vdd vss strobe_phases

* line wires: 6 um between cells, 20 um select lines, 1.5 um on h, 40 um fine bits, 30 um output
XCx13 x13 vss cparasitic C=0.6f
XCx14 x14 vss cparasitic C=0.6f
XCx15 x15 vss cparasitic C=0.6f
XCx16 x16 vss cparasitic C=0.6f
XCr12 r12 vss cparasitic C=0.6f
XCr13 r13 vss cparasitic C=0.6f
XCr14 r14 vss cparasitic C=0.6f
XCr15 r15 vss cparasitic C=0.6f
XCh h vss cparasitic C=0.15f
XCp14 pass14 vss cparasitic C=2f
XCt14 turn14 vss cparasitic C=2f
XCph pass_half vss cparasitic C=2f
XCth turn_half vss cparasitic C=2f
XCe0 early0 vss cparasitic C=6f
XCe1 early1 vss cparasitic C=6f
XCe2 early2 vss cparasitic C=6f
XCe3 early3 vss cparasitic C=6f
XCc4 c4 vss cparasitic C=2f
XCc3 c3 vss cparasitic C=2f
XCc0 c0 vss cparasitic C=2f
XCc1 c1 vss cparasitic C=2f
XCc2 c2 vss cparasitic C=2f
XCf0 fine0 vss cparasitic C=4f
XCf1 fine1 vss cparasitic C=4f
XCf2 fine2 vss cparasitic C=4f
XCout out vss cparasitic C=3f
XCstrobe strobe vss cparasitic C=2f
XCstrobe_b strobe_b vss cparasitic C=2f

.tran 10p 250.8n

.control
set num_threads=1
run
wrdata drawn.txt v(in) v(strobe_b)
.endc
.end
