# Delay line: a step up across a boundary dips before it settles

The drawn-cell bench first drove the half cell's and cell 14's selects from bench sources with a fixed make-before-break overlap. With the line's own decoder gates in their place (`delay_early`, `delay_turn14`, `delay_turn7` and `delay_select`, as in `spice/delay_line.sp`), every step from code x7 to x8 sent one or two strobe edges through with about the delay of code x0, and the step from 239 to 240, which also moves the turn point by a double cell, sent three to seven. At ss the dip reached 212 ps below code 239's delay and lasted about 2.5 ns. A 2 ns and a 4 ns hold per code left these edges inside the bench's window at ss, so the bench now holds each code for 6 ns, as the whole-line bench holds a double-cell step.

| Step, drawn cells extracted | tt | ss | ff |
|---|---|---|---|
| 231 to 232: old and new delay, least dipped edge (ps) | 815, 868, 775 | 1252, 1340, 1193 | 550, 585, 525 |
| 239 to 240 | 909, 951, 774 | 1398, 1472, 1186 | 613, 639, 521 |
| 247 to 248 | 993, 1044, 955 | 1530, 1616, 1472 | 668, 703, 644 |

## Cause

The fine code bits reach the fine stage directly, while the half cell's and the double cells' selects pass through the decoder's slow gates and the make-before-break select. When c3 rises and c2 to c0 fall together, the fine stage drops to code 0 at once and the half cell starts passing only later, so for that time the line sits at code x0. The decoder passes a coarse step through the larger of the two coarse codes, but the fine bits are outside it. The same happens with the schematic cells, because the decoder and the fine stage's connection are the line's, not the layout's. The glitch bench (`benches/delay/glitch.py`) counts cut and repeated edges only, so it did not show the dip.

## Fix

None yet. The fine bits need the decoder's delay before they reach the fine stage, or the step must move them only after the select has moved. Data reads do not step the code, but training and the retrain preamble do, and an edge that arrives early there can give a wrong vote. The finding stays open in `signoff/pending` (`review-code-step-dip`).
