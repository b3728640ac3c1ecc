# Drawn fine stage: range lost against the drawn coarse cell

With both cells drawn and extracted, the fine stage covered less than half of a coarse step. The drawn coarse cell carries 0.3 to 1.2 fF of wiring on each of its nodes, which its schematic did not have, so a half step grew from 65 to 94 ps at tt. The first drawn fine stage lost range as well: Magic gives each load finger 29 to 38% of its wiring as coupling to mid, which adds less delay than the same capacitance to ground, and its drawn junctions are smaller than the schematic's estimates. The share (the fine range over the coarse step that follows it, codes 0 to 16, stepped sweep on the whole line) fell from about 0.9 to 0.43 to 0.49.

## Attempts

Shares are given at code 0 and code 8. The first five rows are edits of the extracted netlist, so no area was drawn for them. "Stepped" is the bench's stepped sweep, and "tied" gives each code its own line with the code tied.

| Change | tt | ss | ff |
|---|---|---|---|
| As first drawn (stepped) | 0.456 / 0.487 | 0.432 / 0.446 | 0.446 / 0.486 |
| First NAND at half strength | 0.812 / 0.868 | 0.478 / 0.521, erratic | 0.834 / 0.904 |
| Load gates twice as wide | 0.826 / 0.878 | 0.644 / 0.687, erratic | 0.815 / 0.882 |
| 0.5, 1 and 2 fF more wire on the loads (tied) | | 0.694 / 0.730 | |
| Twice as wide, weights 1 and 2 moved to the output node (tied) | 0.935 / 0.990 | 0.687 / 0.722 | 0.942 / 1.020 |
| Two present stages in series (tied) | 0.847 / 0.897 | 0.807 / 0.842 | 0.824 / 0.893 |
| Two halves drawn, 0.26 µm load gates (stepped) | 0.898 / 0.959 | 0.820 / 0.869 | 0.878 / 0.952 |

A single loaded node cannot carry the range at ss. With about 130 ps of range on mid, the node does not finish its swing within the 500 ps half period at 105 °C (it peaked at 0.96 V of 1.14 V in one run), so the next edge starts from a partial level and one edge direction loses almost all of its range. Spreading the range over two loaded nodes in series keeps each swing complete. The stage is now two identical halves, each the former stage with its own binary loads and code inverters, joined by the net link.

The heavier single-node loads also showed a hazard of the stepped sweep itself: at ss, where a code's delay is near 750 to 800 ps, the edge that is in the fine stage when the code changes can still be counted for the old code, which read as negative steps. The tied runs did not show them.

## Load ends

The two-half stage still sat 8 to 9% lower at ss than at tt and ff, and its share at code 8 sat 6 to 8% above its share at code 0 at every corner. Edits of the extracted netlist moved every corner by about the same fraction: more junction on the load ends, wider load gates, a wider PMOS or more wire to vss all raised ss no more than tt and ff, so the window cannot be met from the fine stage alone. The spread between codes 0 and 8, and between the boundaries at codes 239 and 247, comes from the coarse line.

The drawn bench figures below were run by hand before the bench's selects came from the line's own decoder gates.

| Drawn variant (extra diffusion on every load end) | tt | ss | ff | Drawn bench step at tt, ss, ff |
|---|---|---|---|---|
| none | 0.898 / 0.959 | 0.820 / 0.869 | 0.878 / 0.952 | 12.3, 27.6, 8.3 ps |
| 0.04 µm | 0.924 / 0.990 | 0.843 / 0.894 | 0.899 / 0.976 | 12.7, 24.1, 8.5 ps |
| 0.06 µm | 0.936 / 1.005 | 0.855 / 0.907 | 0.910 / 0.988 | 12.8, 22.3, 8.6 ps |
| 0.08 µm | 0.949 / 1.020 | 0.867 / 0.919 | 0.920 / 1.000 | 13.0, 20.5, 8.7 ps |

The 0.04 µm variant meets the drawn cells' row at every corner with every boundary step positive on the whole line's codes 0 to 16, but its bench shows a boundary step of -1.8 ps at tt and -2.0 ps at ff at code 239. It is 120.5 µm² with 32.9 fF of wiring, 21 fF of which is the static code lines that cross the cell.

## Not adopted

The two-half stage is not in the slice. It adds 140 ps at tt, 214 ps at ss and 94 ps at ff to the line's delay at code 0, and with it the transistor lane at ss loses the first bits of a read (see the note on the first read bit with the drawn line). Its schematic also cannot run against the coarse cell's schematic, where its range is 1.3 times a coarse step and every boundary step is negative. The slice therefore keeps the fine stage's schematic with its estimated wire loads, and the drawn single-loaded-node stage is the one in `layout/delay_fine.tcl`. That keeps the slice's benches on the schematic. LVS refuses the schematic's estimated wire loads (CF0 to CF2) as ideal elements, so LVS of the fine stage stays open in `signoff/pending` with the drawn cells' row.

## MOS gate loads against the redrawn coarse cell

LVS cannot match a plain capacitor, so the estimated wire loads (CF0 to CF2) left the schematic and each load became a kit device that the layout draws. The stage keeps its two NANDs and all its loads on mid.

### Load fingers of 0.24 µm

With 0.15 µm load fingers the fine range fell 15 to 16 ps short of a coarse step at ss, and the kit's mismatch put the step from 15 to 16 at 25.5 ps, over the window of 1 to 22 ps. Each load finger is now 0.24 µm wide, with the same gate length (0.13 µm) and the same weights of 1, 2 and 4 fingers. The fine range grows by 4.9 ps (8%) at tt, 6.3 ps (7%) at ss and 3.4 ps (8%) at ff, and every boundary step falls by about as much. The width was set to centre the steps with mismatch in the window, not to the full 8 ps that the nominal ss line alone would take, because the lowest mismatch sample at ss (seed 3, boundary 239) was 8.9 ps before the change and is 2.4 ps after it. The stage is 78.6 µm² (16.64 by 4.72 µm) with 12.6 fF of wiring, LVS matched and DRC clean. At code 0 every load is switched off, so the stage's own delay does not change.

The width was picked on the extracted netlist with only the load fingers' w edited, on the whole line at ss, boundaries 7, 15, 31, 239 and 247 (`build/fine_size`, `run.py` with its own fine netlist). The row for 0.15 µm is from the whole-line run in the next section. The step at 239 lost one strobe pulse in every run and is given less the 1 ns period.

| Load finger | 7 (ps) | 15 (ps) | 31 (ps) | 239 (ps) | 247 (ps) |
|---|---|---|---|---|---|
| 0.15 µm, drawn | 16.71 | 24.16 | 18.26 | 15.06 | 14.40 |
| 0.18 µm, netlist edit | 14.77 | 22.16 | 16.67 | 12.37 | 12.29 |
| 0.21 µm, netlist edit | 12.86 | 20.19 | 14.68 | 10.39 | 10.28 |
| 0.27 µm, netlist edit | 9.09 | 16.35 | 10.83 | 6.47 | 6.32 |
| 0.27 µm, netlist edit, tt | 4.44 | 9.55 | 5.36 | 3.42 | 5.61 |
| 0.24 µm, drawn | 10.84 | 18.13 | 12.60 | 8.28 | 8.14 |

Each 0.01 µm of finger width adds about 0.65 ps of range at ss. A longer load gate was not tried. By gate area, 0.16 µm gates of 0.15 µm width add as much as 0.185 µm fingers, which is about 2 ps at ss.

Drawn bench, both cells extracted, `signoff sim signoff/delay_cells.toml drawn --corner CORNER`, one corner at a time (`build/signoff/delay_cells.sim.drawn`). The fine range and coarse step come from the same deck run again by hand at tt and ss (`build/fine_size/drawn_tt` and `drawn_ss`, which repeat the sim's figures) and from the sim's own waveform at ff.

| Figure | tt | ss | ff |
|---|---|---|---|
| Fine range, code x0 to x7 (ps) | 64.8 to 65.0 | 93.8 to 94.5 | 43.6 to 43.9 |
| Largest fine step (ps) | 12.00 | 17.98 | 8.15 |
| Coarse step, x0 to x8 (ps) | 70.3 to 72.2 | 103.0 to 103.2 | 50.2 to 51.4 |
| Boundary steps at 231, 239, 247 (ps) | 7.03, 5.39, 7.23 | 9.38, 8.70, 9.07 | 7.48, 6.64, 7.26 |
| Largest step, `step_ps` (ps) | 12.00 | 17.98 | 8.15 |
| Least step, `min_step_ps` (ps) | 5.39 | 8.38 | 3.88 |
| Early edges (most, ps) | none | 7 (4.84) | none |

The drawn cells' row (`drawn_step`, at most 25 ps) is met at every corner. The whole `signoff run` was not repeated, because it runs the three corners at once. `signoff run signoff/delay_cells.toml --only lock,drc,lvs,pex,faults` passes every item except the fine stage's LVS row in `signoff/pending`, which now matches and is stale. The early edges at ss follow a step on which a switch closes, as described in the note on the boundary dip, and are no larger than with 0.15 µm loads (4.9 ps).

Whole line with both drawn cells extracted and the decoder's schematics, stepped across each boundary as in the next section (`build/fine_size`):

| Corner | Boundaries | Least boundary step (ps) | Largest (ps) | Inside 1 to 22 ps | Lost pulses |
|---|---|---|---|---|---|
| tt | all 31 | 5.20 (95) | 11.05 (15) | 31 of 31 | none |
| tt | 7, 15, 31, 239, 247 | 4.99 (239) | 11.05 (15) | 5 of 5 | none |
| ss | all 31 | 8.24 (247) | 18.13 (15) | 31 of 31 | 47, 159, 207, 239 (13.46, 12.70, 12.96, 8.96) |
| ss | 7, 15, 31, 239, 247 | 8.14 (247) | 18.13 (15) | 5 of 5 | 239 (8.28) |
| ff | all 31 | 6.45 (71) | 11.74 (15) | 31 of 31 | none |
| ff | 7, 15, 31, 239, 247 | 7.10 (7) | 11.74 (15) | 5 of 5 | none |

Before the change the whole line stepped 10.42 (95) to 16.07 ps (15) at tt, 14.40 (247) to 24.16 ps (15) at ss and 9.90 (103) to 15.06 ps (15) at ff. The same four turn-point steps at ss lose one strobe pulse as before, and they are given less the period. A step depends a little on the steps before it: the shorter runs give the step at 239 as 4.99 ps at tt and 8.51 ps at ff, against 6.49 and 9.20 ps in the whole-line runs.

With the kit's mismatch models, boundaries at k = 0 to 3 and 27 to 30, the same seeds as before. Steps that lost a pulse are given less the period.

| Sample | Least boundary step (ps) | Largest (ps) | Lost pulses | Before, least and largest (ps) |
|---|---|---|---|---|
| ss, seed 1 | 4.42 (223) | 14.56 (15) | 239 (5.93) | 10.58, 20.76 |
| ss, seed 2 | 8.14 (31) | 19.59 (15) | 239 (11.00) | 13.99, 25.46 |
| ss, seed 3 | 2.39 (239) | 14.51 (23) | 239 (2.39) | 8.86, 19.70 |
| ss, seed 4 | 7.20 (247) | 19.29 (15) | 223 (18.67), 239 (8.99) | 13.14, 25.34 |
| ff, seed 1 | 3.58 (223) | 10.40 (15) | none | 7.00, 13.69 |

Every step of these samples lies inside 1 to 22 ps. The margin is 1.4 ps at the bottom (ss, seed 3) and 2.4 ps at the top (ss, seed 2). Seeds 5 to 8 at ss and seeds 2 to 8 at ff were not run, and neither was a whole line with mismatch.

The stage's delay at code 0 at ss is 229.3 ps (223.4 ps rising, 235.3 ps falling), from hout to out at half the supply with the extracted half cell driving it and the phase stages loading it (`build/stage0w`, the drawn bench at code 224, 5 ps time step), against the architecture's 230 ps. The same measurement on the previous run (`build/stage0n`) gives 229.2 ps (223.3 and 235.1 ps), so the 245 ps given below for 0.15 µm loads came from another way of measuring.

### Load fingers of 0.15 µm

The present coarse cell (fingers 2.5 times as wide, forward pair as inverters) steps 72.9 and 76.9 ps at tt and 103.4 and 111.5 ps at ss on the whole line, codes 0 to 16 (its own note). Against it the switches' load-side junctions and the load wiring alone give most of the range, so each load became a single PMOS gate of the narrowest finger, 0.15 µm, with 1, 2 and 4 fingers in one row above the vdd rail, and the NMOS row was dropped. Of the kit's MOS loads the PMOS gate tracked the corner best (table below). That stage was 77.1 µm² with 12.6 fF of wiring, LVS matched and DRC clean.

Drawn bench, both cells extracted, `signoff run signoff/delay_cells.toml` (`build/signoff/delay_cells`):

| Figure | tt | ss | ff |
|---|---|---|---|
| Fine range, code x0 to x7 (ps) | 59.9 to 60.1 | 87.6 to 88.1 | 40.3 to 40.5 |
| Largest fine step (ps) | 11.3 | 16.9 | 7.7 |
| Coarse step, x0 to x8 (ps) | 70.3 to 72.2 | 103.1 to 103.2 | 50.2 to 51.4 |
| Boundary steps at 231, 239, 247 (ps) | 11.88, 10.19, 12.12 | 15.61, 15.07, 15.45 | 10.93, 9.85, 10.44 |
| Largest step, `step_ps` (ps) | 12.12 | 16.94 | 10.93 |

Whole line with both drawn cells extracted and the decoder's schematics, every boundary step (codes 8k+7 to 8k+8, k = 0 to 30) stepped on a running 1 GHz strobe with a jump within the fine code between boundaries, by hand (`build/boundary`, with `delay.deck` and `delay.code_delays`; a turn-point step is held 10 ns, a half-cell step 4 ns):

| Corner | Least boundary step (ps) | Largest (ps) | Inside 1 to 22 ps | Lost pulses | CPU (s) |
|---|---|---|---|---|---|
| tt | 10.42 (95) | 16.07 (15) | 31 of 31 | none | 535 |
| ss | 14.40 (247) | 24.16 (15) | 30 of 31 | 4, on 47, 159, 207 and 239 | 480 |
| ff | 9.90 (103) | 15.06 (15) | 31 of 31 | none | 719 |

The step from 15 to 16 (the first turn-point move) is the largest at every corner. At ss four of the fifteen turn-point steps lost one strobe pulse each; the table gives those steps less the lost period (19.5, 18.8, 19.1 and 15.1 ps). The pulse narrowed by a double cell's delay while the turn-point cell passes and turns does not survive the return chain, the half cell and the fine stage at code 7 (see the note on the boundary dip).

With the kit's mismatch models (mos_ss_mismatch and mos_ff_mismatch, `.options seed`), boundaries at k = 0 to 3 and 27 to 30 only, because a sample of the whole line costs 8 to 10 CPU minutes at ss. The samples listed are all that ran in the time; the rest of the 8 at each corner were not run.

| Sample | Least boundary step (ps) | Largest (ps) | Lost pulses |
|---|---|---|---|
| ss, seed 1 | 10.58 (223) | 20.76 (15) | 239 |
| ss, seed 2 | 13.99 (31) | 25.46 (15) | 239 |
| ss, seed 3 | 8.86 (239) | 19.70 (23) | 239 |
| ss, seed 4 | 13.14 (247) | 25.34 (15) | 223, 239 |
| ff, seed 1 | 7.00 (223) | 13.69 (15) | none |

The stage's delay at code 0 at ss was given as 245 ps (240 ps rising, 250 ps falling, 5 ps time step), from hout to out with the extracted half cell driving it and the phase stages loading it (`build/stage0n`, the drawn bench at code 224), against the architecture's 230 ps.

### Against the previous coarse cell

The coarse cell was redrawn three times during this work. Against its second version (two stacks of 0.2 µm fingers, 143 and 154 ps steps at ss on the whole line) each load was an NMOS gate with its source and drain on vss and a PMOS gate with its source and drain on vdd, 0.25 µm a finger, with 1, 2 and 4 fingers behind the 0.25 µm switches, in one row below the vss rail and one above the vdd rail. That stage was 93.7 µm² with 13.9 fF of wiring, LVS matched and DRC clean.

A pair of 1 µm gates stores 3.7 fC from 0 to 1.2 V at tt, so one unit of 0.25 µm is about 0.77 fF, close to the 0.76 fF unit of the earlier trial with plain capacitors.

Drawn bench, both cells extracted, in `signoff run signoff/delay_cells.toml` at that commit:

| Figure | tt | ss | ff |
|---|---|---|---|
| Fine range, code x0 to x7 (ps) | 91.2 to 91.5 | 121.5 to 123.3 | 62.5 to 62.9 |
| Coarse step, x0 to x8 (ps) | 91.3 to 92.4 | 142.2 to 145.7 | 60.7 to 62.7 |
| Boundary steps at 231, 239, 247 (ps) | 1.08, -0.07, 0.97 | 20.76, 22.58, 20.59 | -0.33, -2.13, -0.16 |
| Largest step, `step_ps` (ps) | 16.79 | 24.89 | 11.40 |

The window of 1 to 22 ps is missed by up to 1.1 ps at tt, 0.6 ps at ss and 3.1 ps at ff, and it cannot be met at every corner with this cell pair. The fine range grows 1.33 times from tt to ss and 1.94 times from ff to ss, the coarse step 1.55 and 2.34 times. The boundary at 239 needs a range of at most 90.3 ps at tt and 59.7 ps at ff but at least 123.7 ps at ss, a ratio of 2.07 from ff to ss that the stage misses by 6%. A unit of 0.24 µm moves tt to about 3.5 ps and ss to about 26 ps, over the drawn cells' 25 ps row, so 0.25 µm is kept.

The schematic stage alone (driven by two inverters, loaded by the phase stages, `build/captype`) shows where the tracking goes:

| Load variant, schematic | Range at tt (ps) | at ss (ps) | ss / tt |
|---|---|---|---|
| NMOS and PMOS gates, 0.25 µm switches (present) | 75.8 | 105.8 | 1.40 |
| Same capacitors turned around, gates on the rails, channels as the load | 86.3 | 119.5 | 1.38 |
| NMOS gates only | 76.9 | 106.4 | 1.38 |
| PMOS gates only | 74.7 | 105.4 | 1.41 |
| 0.5 µm switches | 106.1 | 132.7 | 1.25 |
| 0.15 µm switches | 66.4 | 92.3 | 1.39 |

The stage's own delay at code 0 grows 1.49 times, so a load that did not change with the corner would track the first NAND. MOS gates give less charge at ss, where their threshold is higher, and wider switches add junction, which changes less still. No load built from the kit's MOS devices tracked better than 1.41. A load that grows at ss (the MIM capacitor follows the capacitance corner) is too large for a 0.77 fF unit.

Whole line with that pair:

Every boundary step of the whole line (codes 8k+7 to 8k+8, k = 0 to 30) with both drawn cells extracted and the decoder's schematics, stepped across each boundary on a running 1 GHz strobe and jumped within the fine code between boundaries, by hand (`build/boundary`, with `delay.deck` and `delay.code_delays`; a turn-point step is held 7 ns at tt and ff and 10 ns at ss, because 7 ns caught the line still settling at ss):

| Corner | Least boundary step (ps) | Largest (ps) | Inside 1 to 22 ps | CPU (s) |
|---|---|---|---|---|
| tt | -2.06 (239) | 4.51 (15) | 2 of 31 | 590 |
| ss | 15.25 (151) | 35.60 (15) | 4 of 31 | 545 and 620 |
| ff | -3.04 (31) | 2.59 (215) | 9 of 31 | 586 |

At ss the steps spread over 20.4 ps, so ss alone would fit the window with about 14 ps more range, but tt and ff need 3 to 4 ps less. With the kit's mismatch models (mos_ff_mismatch, boundaries at k = 0 to 3 and 27 to 30 only, because a sample of the whole line costs about 10 CPU minutes at ss) the steps spread further:

| Sample, k = 0 to 3 and 27 to 30 | Least (ps) | Largest (ps) |
|---|---|---|
| ff, seed 1 | -7.67 (31) | 0.51 (247) |
| ff, seed 2 | -2.07 (7) | 10.30 (15) |
| ff, seed 3 | -3.88 (31) | 4.88 (15) |

The other samples were stopped when the coarse cell changed again.

That stage's delay at code 0 at ss was 262.5 ps (255 ps rising, 270 ps falling), from hout to out with the extracted half cell driving it and the phase stages loading it (`build/stage0`, the drawn bench at code 224), against the architecture's 230 ps.
