# Delay line: a step up across a boundary dips before it settles

The drawn-cell bench first drove the half cell's and cell 14's selects from bench sources with a fixed make-before-break overlap. With the line's own decoder gates in their place (`delay_early`, `delay_turn14`, `delay_turn7` and `delay_select`, as in `spice/delay_line.sp`), every step from code x7 to x8 sent one or two strobe edges through with about the delay of code x0, and the step from 239 to 240, which also moves the turn point by a double cell, sent three to seven. At ss the dip reached 212 ps below code 239's delay and lasted about 2.5 ns.

| Step, drawn cells extracted | tt | ss | ff |
|---|---|---|---|
| 231 to 232: old and new delay, least dipped edge (ps) | 815, 868, 775 | 1252, 1340, 1193 | 550, 585, 525 |
| 239 to 240 | 909, 951, 774 | 1398, 1472, 1186 | 613, 639, 521 |
| 247 to 248 | 993, 1044, 955 | 1530, 1616, 1472 | 668, 703, 644 |

## Cause

Three paths move at different speeds when a step crosses a boundary.

- The fine code bits reach the fine stage directly, within tens of picoseconds.
- The half cell's select comes from c3 through a slow turn-select inverter. It lets go of the turn 1.24 ns after c3 rises at ss, but turns again about 150 ps after c3 falls.
- A double cell's turn select falls through its long foot. On 239 to 240, turn14 falls 2.7 ns after c4 at ss (decoder run by hand, `build/hold`).

On x7 to x8 the fine code drops to 0 at once and the half cell passes only later, so for that time the line sits at x0. On 239 to 240 the half cell also turns at once while the double cell is still turning, so the line sits at 224. An edge that turned at the old turn point still returns after the move, so the fine code and the half cell must wait for the move plus that return. A first fix that only delayed the falling fine bits by 3.2 ns at ss still left edges 184 ps early at ss on 239 to 240 in the drawn bench, and 246 ps early on the whole schematic line, because of c3 and the return.

## Fix

`delay_settle` opens a settling window on every toggle of c3 (about 1.2 ns at ss) and of c4 (about 4.4 ns at ss, against 2.7 ns for the slowest turn select and about 1.1 ns of return along the line). Each window is the bit against a slow copy of itself, made by an RC line of two long-channel devices whose gates are static, so no gate kick disturbs the ramp. While a window is open:

- `delay_hold` holds each fine bit at 1, so the fine code stays at 7,
- late3 holds c3 high, so the half cell keeps passing.

Outside a window a fine bit follows its code bit within about 0.45 ns at ss, a rising bit within 0.13 ns. The half cell's select now comes from late3 through a plain inverter (`delay_half`), so on a step down (240 to 239) the half cell passes 0.5 ns after c3 at ss, before the double cell turns at 0.7 ns. Every step therefore passes through the larger of its two codes.

| Decoder figure at ss, schematic (run by hand, `build/settle`) | ns after the code step |
|---|---|
| eq4 falls after c4 toggles | 0.25 |
| eq4 rises again (c4 window) | 4.1 to 5.0 |
| eq3 window (c3 toggle) | 0.13 to 1.21 |
| Fine bit falls on a step within the fine code | 0.45 |
| Fine bit rises | 0.13 |
| turn14 falls on 239 to 240 / rises on 240 to 239 | 2.68 / 0.68 |

The glitch testbench (`benches/delay/glitch.py`) now also runs one line held at each end code and flags every edge out after the step that beats the faster code's settled delay by more than 3 ps. The drawn bench (`benches/drawn/post.py`) does the same against the settled delays of its stepped codes with a 2 ps tolerance. It prints `early_edges` and `early_ps`. Both are tested with a planted early edge (`tests/test_glitch.py`, `tests/test_drawn.py`).

## Results

Drawn bench, both drawn cells extracted, 8 ns a code. The runs before the fix used the first drawn cells (by hand with `signoff sim`). The first runs after it used the second coarse cell with the fine stage's NMOS and PMOS gate loads of 0.25 µm, the last the present coarse cell and the 0.15 µm PMOS gate loads (`signoff run signoff/delay_cells.toml`, `build/signoff/delay_cells`).

| Run | tt | ss | ff |
|---|---|---|---|
| Before the fix, first drawn cells (`build/signoff/A_ss`, `delay_cells.sim.drawn`) | | 5 edges, up to 184 ps | 3 edges, up to 64 ps |
| After the fix, 0.25 µm NMOS and PMOS loads | 3 edges, up to 9.2 ps | 3 edges, up to 31.1 ps | none |
| After the fix, present cells | none | 7 edges, up to 4.9 ps | none |
| Edges cut or repeated after the fix | none | none | none |

## Residual early edges

The edges that are still early follow a step inside the fine code on which a switch closes (3 to 4, 251 to 252), not a boundary. A switched load that is off floats at the level that mid had when it opened, or at the supply from the operating point. When it closes while mid sits at the other level, mid jumps toward the middle by charge sharing and the next edge leaves early. With 0.25 µm NMOS and PMOS gate loads the weight-4 load moved an edge by up to 31 ps at ss, and with the present 0.15 µm PMOS loads by up to 4.9 ps. Candidate fixes, none tried: a weak path that keeps an open load at mid's mean level (halves the jump), or loads that are never disconnected (switched at their rail side).

## Narrowed pulse on a double-cell move

While the turn-point cell passes and turns at once, its return NAND combines two copies of the strobe that are a double cell apart, so one pulse narrows by that delay. The fine stage has to be at code 7 during that move, because any lower code is early, and at code 7 it passes a pulse only if the pulse is wider than about its range plus 80 ps. A narrowed pulse that does not swing fully leaves the next edge early, and one that does not cross half supply is lost.

| Run | Step | Narrowest pulse (ps) | Early edges, largest (ps) | Lost pulses |
|---|---|---|---|---|
| Drawn bench at ss, first redraw of the coarse cell (half step 176 ps), extracted (`build/probe`) | 239 to 240 | 210 at hout | | 1 |
| Drawn bench at tt, ss, ff, second and present coarse cells, extracted (`build/signoff/delay_cells`) | 231 to 232, 239 to 240, 247 to 248 | | none from these steps | none |
| Whole line at ss, second coarse cell's schematic, 4 phases (`build/glitch4/ss`) | 239 to 240 | 160 | 4 of 4 phases, 250 | 1 phase, at 20% only |
| The same | 240 to 239 | 140 | 4 of 4 phases, 160 | 2 phases, at 20% only |
| The same | 7 to 8 | 310 | 1 of 4 phases, 6 | none |
| Whole line, both present cells extracted, one phase a step (`build/boundary/n_*`) | every 8k+7 to 8k+8 | | not judged | ss: 4 of 15 turn-point steps (47, 159, 207, 239), and 239 in each of 4 mismatch samples; tt, ff: none |
| The same | 8 to 7 | 310 | 4 of 4 phases, 63 | none |

At tt and ff (2 phases each, `build/glitch4/tt`, `build/glitch4/ff`) 239 to 240 and 240 to 239 lost no pulse, and their early edges were at most 6.3 ps (tt) and 3.9 ps (ff), from edges that already ran at the new code, where the stepped line settled a few picoseconds faster than the line held at that code. The early edges on 8 to 7 come while the half cell turns, 0.4 to 0.5 ns after the step at ss, with the fine code already at 7. Their cause was not probed. On the whole line the narrowed pulse also crosses 15 return NANDs and the half cell before the fine stage, which the drawn bench (cells 12 to 15) does not. The margin depends directly on the double cell's delay. The second coarse cell (143 to 154 ps a step at ss) left a pulse of about 200 ps. The present cell (103 to 112 ps) should leave about 280 ps, yet the whole extracted line still lost a pulse on some turn-point steps at ss. The whole-line glitch runs were not repeated on it.
