# Strobe path: delay at code 0 over its budget

## What was seen

The strobe path's delay from the DQS pads to the slicer clock at code 0 must stay under 1.42 ns
with 8 codes added, at every corner, and its budget is 1,110 ps at ss with the drawn cells
extracted. The drawn line gave 1,177 ps at ss with the distribution to the byte's eight lines
not built. The first strobe bench run with that distribution in place (`benches/strobe/strobe.py
--corner ss --codes 0`, schematic, two-inverter buffer of 1.5/3 and 6/12 µm on 64 fF of wire and
the seven other lines' first cells, the 5 fF output wire moved onto the restoring inverter's
output) gave this split:

| Block (ps) | Budget | First run | Now |
|---|---|---|---|
| DQS receiver | 190 | 193 | 196 |
| Gate | 100 | 104 | 106 |
| Distribution | 100 | 145 | 106 |
| Coarse cell 0 and half cell | 230 | 242 | 230 |
| Fine stage | 230 | 152 | 192 |
| Restoring buffer and phases | 260 | 308 | 241 |
| Pads to slicer clock | 1110 | 1144 | 1072 |

"Now" is the run `s4_ss_sch` of the same bench at ss, schematic. With the drawn cells extracted
the same run gives 1,211 ps at code 0 and 1,358 ps at code 8.

## Cause

The distribution buffer drives about 90 fF (64 fF of wire, eight first cells and its own drains),
and two stages of moderate size from the gate's 2.5/5 µm output could not do that in 100 ps at ss.

The restoring inverter (0.6/1.2 µm) reached fan-out 4.6 once it carried the 5 fF wire as well as
both phase paths, and the true phase took three more stages after it. Four stages at ss cost
about 75 ps each.

## Fix

The gate's NAND is 3 µm and its output inverter 3.5/7 µm, and the distribution buffer is 4/8 and
12/24 µm. The gate and the distribution then take 106 ps each at ss. A wider output stage buys
nothing, because its own drains weigh as much as the wire.

The restoring inverter is 1.5/3 µm (fan-out 3.5 with the wire), and the true phase is one stage
(the former output stage, 2.2/4.4 µm) from the restored node, and the complement two stages
(2/4 and 5/10 µm). Both paths keep fan-out 4 or less. The complement's two stages are sized up to
keep pace with the single true stage, and the cross-coupled pair holds the true phase back with a
stronger inverter on the true side (1.2/2.4 µm) and a small one, which loads the true phase less,
on the complement side (0.4/0.8 µm). The restoring buffer and phases take 241 ps at ss, with the
complement's falling crossing 2.7 ps after the true phase's rising one. The divider reset's
restoring inverter (`reset_buffer`) grows to the same 1.5/3 µm, so both chains of the line see
the same load.

The fine stage pays for the larger restoring inverter. Its load is now 4.5 µm of gate instead of
1.8 µm of gate and the 5 fF wire. On the schematic at ss it takes 192 ps, against 152 ps with the
small inverter and no wire (first run). With the drawn cells extracted it takes 240 ps at ss,
against 262 ps with the wire and the small inverter in the design review's run, so the move of the
wire gains that stage 22 ps, not the 41 ps that the wire alone cost.

The receiver is still 6 ps over its row at ss and the gate and the distribution 6 ps each. The
restoring buffer and phases row is 19 ps under its own, so these four rows together meet their
650 ps.

## Figures at every corner

Strobe bench at codes 0 and 8 (`benches/strobe/strobe.py --codes 0 8`, with `--extracted
delay_coarse delay_fine` for the extracted rows), delays in ps. Every run kept both phases within
0.011 V of the rails and the duty cycle between 48.4% and 51.7%.

| Run | Receiver | Gate | Distribution | Cell 0 and half | Fine | Phases | Code 0 | Code 8 |
|---|---|---|---|---|---|---|---|---|
| ss, schematic | 196 | 106 | 106 | 230 | 192 | 241 | 1072 | 1175 |
| ss, extracted | 196 | 106 | 107 | 317 | 240 | 244 | 1211 | 1358 |
| tt, schematic | 152 | 77 | 74 | 153 | 128 | 167 | 752 | 820 |
| tt, extracted | 152 | 77 | 75 | 206 | 158 | 169 | 838 | 933 |
| ff, schematic | 122 | 57 | 56 | 107 | 89 | 116 | 547 | 594 |
| ff, extracted | 122 | 57 | 56 | 138 | 109 | 118 | 601 | 664 |

The extracted rows use the drawn cells of the last CI run. With the coarse cell redrawn with bare
stack mid nodes (extracted again after the merge), the same bench gave 1,236 and 1,375 ps at ss,
853 and 943 ps at tt and 611 and 672 ps at ff at codes 0 and 8, with cell 0 and the half cell at 341, 221
and 148 ps. The delay at code 8 stays under the 1.42 ns bound at every corner.
