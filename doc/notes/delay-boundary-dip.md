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

`delay_settle` opens a settling window on every toggle of c3 (about 1.2 ns at ss) and of c4 (about 4.4 ns at ss, against 2.7 ns for the slowest turn select and the return along the line, which takes longer than it should, see below). Each window is the bit against a slow copy of itself, made by an RC line of two long-channel devices whose gates are static, so no gate kick disturbs the ramp. While a window is open:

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

The edges that are still early follow a step inside the fine code on which a switch closes (3 to 4, 251 to 252), not a boundary. A switched load that is off floats at the level that mid had when it opened, or at the supply from the operating point. When it closes while mid sits at the other level, mid jumps toward the middle by charge sharing and the next edge leaves early. With 0.25 µm NMOS and PMOS gate loads the weight-4 load moved an edge by up to 31 ps at ss, and with the present 0.15 µm PMOS loads by up to 4.9 ps. Candidate fixes, none tried: a weak path that keeps an open load at mid's mean level (halves the jump), or loads that are never disconnected (switched at their rail side). On the whole line at ss with the present cells, the step from 3 to 4 (4 phases, `build/runs/cur_03_04_ss`) left no edge early against the held lines' edges from the same input edge, so the effect stays under 3 ps there. The step from 251 to 252 (`build/runs/cli_more_ss`, 4 phases) left one edge 8.9 ps early at phase 500, an edge that was inside the fine stage when the weight-4 switch closed, and none at the other three phases, so the charge sharing is seen on the whole line as well.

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

At tt and ff (2 phases each, `build/glitch4/tt`, `build/glitch4/ff`) 239 to 240 and 240 to 239 lost no pulse, and their early edges were at most 6.3 ps (tt) and 3.9 ps (ff), from edges that already ran at the new code, where the stepped line settled a few picoseconds faster than the line held at that code. The early edges on 8 to 7 come while the half cell turns, 0.4 to 0.5 ns after the step at ss, with the fine code already at 7. Their cause is the fine stage's short-pulse error, below. On the whole line the narrowed pulse also crosses 15 return NANDs and the half cell before the fine stage, which the drawn bench (cells 12 to 15) does not. The margin depends directly on the double cell's delay. The second coarse cell (143 to 154 ps a step at ss) left a pulse of about 200 ps. The present cell (103 to 112 ps) should leave about 280 ps, yet the whole extracted line still lost a pulse on some turn-point steps at ss. The runs below repeat the whole-line glitch runs on it.

## Where the narrowed pulse dies

The runs in this section are by hand on the whole line at ss, nominal unless a sample is named, with both drawn cells extracted and every other cell from its schematic. The glitch runs hold each phase's line beside one line held at each end code (`benches/delay/glitch.py`, 10 strobe cycles, 20 ps time step).

A probe of 239 to 240 (`build/runs/p_ef_f0_ss` at phase 0, `build/runs/p_ef_f0_ss_750` at phase 750) wrote every return node. The step is at 6.1 ns plus the phase. pass14 rises over 0.5 ns (10 to 90% from 7.34 to 7.84 ns at phase 0) and turn14 falls at 8.63 ns, so the turning cell combines its two copies for about 1 ns and exactly one low pulse is narrowed. The return chain keeps that pulse's width, and the fine stage at code 7 eats it.

| Low pulse width at 50% of VDD (ps) | r14 | r13 to r0 | hout | fine stage mid | out |
|---|---|---|---|---|---|
| Phase 0 | 60, then 300 after a 120 ps high | 300 to 330 | 326 | 240 | 214 |
| Phase 750 | 280 | 280 to 300 | 290 | 180 | 140, never below 20% of VDD |

At phase 0 the 60 ps runt, from pass14 rising while the far copy was high and the near one low, died within one cell. The edge after the narrowed pulse left 69 ps early at phase 0 and 128 ps early at phase 750.

A pulse test isolates the fine stage (`build/runs/finepulse`): a passing coarse cell, as the half cell, drives the extracted fine stage and the bench load, and one low pulse of a 1 GHz square wave is cut short. The table gives how much earlier than the steady delay the rising edge that ends the short pulse leaves the fine stage.

| Low pulse at hout (ps) | 195 | 246 | 296 | 346 | 396 | 446 |
|---|---|---|---|---|---|---|
| ss, code 7 | lost | 168.6, not below 20% | 79.8 | 35.9 | 15.0 | 4.9 |
| ss, code 3 | 152.4, not below 20% | 58.8 | 24.7 | 9.6 | 3.4 | 1.0 |
| ss, code 0 | 42.0 | 15.5 | 5.3 | 1.5 | 0.4 | 0.1 |
| tt, code 7 | 58.0 | 21.4 | 8.0 | 3.2 | 1.2 | 0.3 |
| ff, code 7 | 5.9 | 1.6 | 0.4 | 0.1 | 0.0 | 0.0 |

The loaded node between the fine stage's NANDs does not reach the rail within a short pulse, so the next edge starts from part way and leaves early. At ss and code 7 a low pulse must be about 450 ps wide to keep that error under 3 ps, while a double cell narrows it to about 280 ps and the half cell to about 395 ps. With load switches of twice the width (`build/runs/finepulse/ss_7_wide`) the fine range in that bench rose from 73.5 to 89.1 ps and a 346 ps pulse left 80.4 ps early, so the error follows the switched load itself and not the switches' resistance.

### A step down always narrows one pulse

No edge may be early against the faster code, so a step from 16k+16 down to 16k+15 must first raise the fine code to 7 and pass the half cell (16k+31) and only then move the turn point back by a double cell. That move shortens the line by 16 codes between two edges, so one pulse is narrowed by a double cell's delay whatever the timing of the two selects. A select that switches only while both copies are equal would keep a step up clean (the merged high pulse is widened instead) but cannot help a step down. While the fine stage sits last, every step down across a turn point therefore sends a pulse of about 280 ps at ss through the fine stage at code 7, and the table above puts the next edge 60 to 170 ps early.

| Glitch run, present line, ss | Lost or cut | Early edges after the step (ps) | Narrowest at out (ps) |
|---|---|---|---|
| 239 to 240, 8 phases (`build/runs/g8_ef_f0_ss`) | 3 phases (625, 750, 875 ps) with a pulse that never falls below 20% of VDD | 69 (phase 0), 142, 128 and 104 (phases 625 to 875), 3.5 on an edge in flight (phase 750), none at 125 to 500 | 140 to 380 |
| 240 to 239, 6 phases (`build/runs/cur_f0_ef_ss`) | none | 94.3, 5.3, 32.8, 62.3, 86.5, 94.4 (phases 0, 250, 500, 625, 750, 875) | 180 to 290 |
| 15 to 16, 4 phases (`build/runs/cli_0f_10_ss`) | phase 0, a pulse that never falls below 20% of VDD | 112.2 (phase 0), none at 250 to 750 | 150 to 420 |
| 16 to 15, 4 phases (the same run) | phases 500 and 750, the same | 55.5, 117.3, 130.8 (phases 250, 500, 750) | 106 to 290 |
| 127 to 128, 4 phases (`build/runs/cli_more_ss`) | none | 52.4 (phase 0), none at 250 to 750 | 264 to 460 |
| 128 to 127, 4 phases (the same run) | phases 250 and 500, a pulse that never falls below 20% of VDD | 51.6, 101.6, 105.8, 6.3 (phases 0, 250, 500, 750) | 146 to 380 |
| 8 to 7, 4 phases (`build/runs/g4_08_07_ss`) | none | 16.1, 10.8, 14.9, 20.0 (phases 0, 250, 500, 750) | 334 to 420 |
| 7 to 8, 4 phases (`build/runs/cur_07_08_ss`) | none | 3.1 at phase 750, none at 0 to 500 | 400 to 464 |

At the lowest turn point (15 and 16) the narrowed pulse returns through the half cell alone and still dies in the fine stage. The step from 8 to 7 is the half cell's version of the same thing. The half cell turns while the fine stage is held at 7, one pulse is narrowed by the half cell's delay (about 105 ps at ss), and the fine stage at code 7 sends the next edge 11 to 20 ps early, as the pulse test gives for a pulse of about 400 ps.

The stepped sweep of sample 8 at ss from 40 to 56 (`build/runs/compare_s8`, `benches/delay/compare.py`) also lost a strobe pulse on 47 to 48 and stopped there.

### The c4 window closed inside the return

An edge that turns in cell 14 just before turn14 falls (2.55 ns after the step at ss) still has to return through 14 cells, the half cell and the fine stage. With the window's RC pair at L = 7 µm the fine bits fell 4.19 ns after the step (`build/runs/p_ef_f0_ss_750`), while that edge entered the fine stage 4.06 to 4.19 ns after the step and needs about 0.3 ns more. At phase 625 with a fine stage that has no short-pulse error (the tripled PMOS, `build/runs/p3probe_625`) the fine bits fell at the very instant the edge reached hout, and the edge left 56.9 ps early.

| c4 RC pair, ss, 239 to 240 at phase 750 | Fine bits fall after the step (ns) | Half cell turns after the step (ns) |
|---|---|---|
| L = 7 µm (`build/runs/p_ef_f0_ss_750`) | 4.19 | 4.43 |
| L = 8 µm (`build/runs/w8probe_750`) | 5.13 | 5.35 |
| L = 9 µm (`build/runs/w9probe_750`) | 6.17 | 6.39 |

The pair should be L = 8 µm together with a fine stage fix, and it stays at 7 µm for now. With L = 8 µm the delay bench at ss (`signoff sim signoff/mulstro.toml delay --corner ss`, `build/runs/w8_delay_ss`) read a largest step of 26.84 ps over the 8 samples against 26.76 ps on the same commit with L = 7 µm (`build/runs/base_delay_ss`), and a range of 3347.83 against 3347.92 ps at the nominal corner. The line itself is the same, so the bench's turn-point segments moved by 0.1 ps with the later settling, which is well inside the composed bench's own error but still a worse figure. With L = 8 or 9 µm and the tripled PMOS, 239 to 240 at ss lost no pulse and left no edge more than 3.2 ps early at any of 6 phases (`build/runs/p3w8_ef_f0_ss`, `build/runs/p3w9_ef_f0_ss`), 15 to 16 with L = 8 µm none more than 3.3 ps at 4 phases (`build/runs/p3w8_0f_10_ss`), and 240 to 239 with the tripled PMOS alone none at all (`build/runs/p3_f0_ef_ss`). With the drawn fine stage and L = 9 µm the short-pulse error remains: 3 of 6 phases left a pulse that never fell below 20% of VDD and edges 95 to 105 ps early (`build/runs/w9_ef_f0_ss`). The longer window alone therefore fixes the race but not the lost pulse.

### Attempt: the fine stage at the line's input

A copy of `spice/delay_line.sp` with the fine stage between the line's input and cell 0, and the half cell driving the output (`build/runs/fine_first/delay_line.sp`, not committed), keeps the narrowed pulse out of the fine stage.

| Glitch run, fine stage first, ss | Lost or cut | Early edges after the step (ps) | Narrowest at out (ps) |
|---|---|---|---|
| 239 to 240, 6 phases (`build/runs/ff_ef_f0_ss`) | none | 8.3 at phase 750, none at the other five | 260 to 380 |
| 240 to 239, 6 phases (`build/runs/ffirst_f0_ef_ss`) | none | 88 to 110 at every phase | 300 to 340 |
| 8 to 7, 4 phases (`build/runs/ffirst_08_07_ss`) | none | 10.5 at phase 0, none at 250 to 750 | 420 to 460 |

A step up then loses no pulse, but on a step down the edges that pass the fine stage before it rises to 7 reach the turning cell after the turn point has moved back, so they run about 7 codes short. With the fine stage first, the turn point may only move back after every edge that entered at the old fine code has passed it, up to about 1.5 ns at ss for cell 14, where the decoder now moves it after 0.7 ns. The line was also slower, by 83 ps at code 7 (rising edges, 583.1 against 499.8 ps) and by 79 ps at code 239 (3637.2 against 3558.6 ps), read from the held lines of the same runs, because the fine stage then drives cell 0, and the composed delay bench, the drawn bench and the strobe path's split by block all assume the fine stage last. The move is therefore not taken.

### Attempts on the fine stage

The same pulse test, with the extracted fine stage's devices scaled in a copy of its netlist (`build/runs/fine_*`, not a layout), shows which device sets the error.

| Fine stage, ss | Range of rising edges (ps) | Rising delay at code 0 (ps) | Error after a 296 ps pulse (ps) | After a 246 ps pulse (ps) |
|---|---|---|---|---|
| As drawn | 73.5 | 344.0 | 79.8 | 168.6, not below 20% |
| Load switches twice as wide | 89.1 | 360.3 | 164.6, not below 20% | lost |
| First NAND's PMOS twice as wide | 79.3 | 352.0 | 7.4 | 22.5 |
| First NAND's PMOS three times as wide | 79.7 | 359.6 | 1.4 | 5.5 |
| First NAND's NMOS twice as wide | 55.7 | 327.2 | 86.7 | lost |

The loaded node falls through the NMOS stack in time, but it does not rise to the rail within a short high pulse through the 0.45 µm PMOS. A wider PMOS cures that only by making the node rise fast at every code, so the falling edges lose their range. Steady delays of the half cell and fine stage at ss (`build/runs/finedelay/ss_*`) show it:

| Fine stage, ss | Code 0, rising / falling (ps) | Code 7, rising / falling (ps) | Range, rising / falling (ps) |
|---|---|---|---|
| As drawn | 359.1 / 373.0 | 433.9 / 454.9 | 74.8 / 81.9 |
| First PMOS twice as wide | 371.0 / 321.9 | 452.9 / 366.6 | 81.9 / 44.7 |
| First PMOS three times as wide | 382.3 / 306.0 | 465.1 / 337.8 | 82.8 / 31.8 |

The whole line with the doubled PMOS (extracted netlist scaled, `build/runs/p2_ef_f0_ss`, `build/runs/p2_f0_ef_ss`, 6 phases each at ss) lost no pulse, but 239 to 240 still left edges up to 64.3 ps early (5.9, 64.3, 60.2 and 27.4 ps at phases 0, 625, 750 and 875) and 240 to 239 up to 9.4 ps. A stage with the range of a coarse step for both edges needs its node slow both ways, so no sizing of the present stage passes a 280 ps pulse at ss. None of these was drawn.

### Open

Every turn-point step at ss still leaves an edge early or a pulse short, up and down. At tt and ff (6 phases each, present line) 240 to 239 left no edge early, while 239 to 240 left one edge early at each corner: 32.4 ps at tt (phase 0, `build/runs/cur_ef_f0_tt`) and 20.4 ps at ff (phase 250, `build/runs/cur_ef_f0_ff`).

Two causes are left, and the runs above separate them. The fine stage at code 7 remembers a short pulse, and the c4 window closes before the last edge that turned at the old turn point has left the fine stage. A fix needs both a c4 window of about 5 ns at ss (L = 8 µm) and a change of the line's structure: either the fine stage first, with a decoder that holds the turn point's move back for the forward delay to the turning cell (and the composed delay bench, the drawn bench and the strobe path's split changed with it), or a fine stage that adds its range to both edges without a slow node, so that a 280 ps pulse leaves no memory.

## The glitch testbench's reference

The line held at the faster code wanders by up to 6 ps over the burst at ss (239: rising delays 3559.5 ps at the first edge, 3553.9 ps at the fourth, 3558.7 ps at the last, `build/runs/g8_ef_f0_ss`). Against its last edge, edges that the held line itself passed were flagged 4 to 5 ps early. The testbench now holds each edge against the held lines' edges from the same input edge, and `tests/test_glitch.py` checks that rule.

In a mismatch sample every line of a glitch run draws its own mismatch, so the held lines are not copies of the stepped line. In sample 8 at ss the stepped line's edges left 4.6 ps (rising) and 13.2 ps (falling) before the held line's with the same code, before any step (`build/runs/p_2f_30_s8_250`). Early edges in a mismatch run are therefore judged against another line and can be off by that much either way. Lost and cut edges do not depend on it. The run of 47 to 48 in sample 8 (`build/runs/cur_2f_30_s8`, 6 phases) left a pulse that never fell below 20% of VDD at phases 0 and 875, with the edge after it 143 and 153 ps early.
