# Delay bench: composed delays against the stepped sweep

The delay bench (`benches/delay/delay.py`) adds up every code's delay from segment delays that it measures in one transient (see `doc/notes/delay-bench-cost.md`). `make delay-compare` runs the stepped sweep of codes 0 to 16 and 240 to 255 on the same line and load beside it and prints the difference of every adjacent step. You can compare other codes or a mismatch sample with `benches/delay/compare.py --header FILE --runs FIRST-LAST`.

## Settling after the jump

The jump from 248 to 0 toggles c3 to c7 at once. The c4 window of `delay_settle` then holds the fine code at 7 and the half cell passing until eq4 rises, 5.95 ns after the jump at ss and about 2.8 ns at ff (`build/diag_ss`, `build/diag_ff`, both drawn cells extracted, schematic decoder). This is longer than the 4 to 5 ns of a single c4 toggle, because the jump kicks ramp4 to −0.19 V before it starts to rise. The fine bits fall at 6.1 ns and pass_half settles within a tenth of the supply at 6.47 ns. The fine stage then still lets edges through early for about 1 ns (an edge entering r0 0.4 ns later came out 5.6 ps early at ss, one entering 1.4 ns later was settled).

With the code-0 tail taken from 6 ns after the jump, its first edges were still at code 15 or just after the window, so code 0 read 12 ps late at ss. Every double-cell boundary takes code 0's tail, so each read about 10 ps high. Code 0's coarse segments were not affected, because they are taken from the last edges of the run.

The bench now probes the fine bits and both half cell selects (`xline.fine0` to `fine2`, `pass_half`, `turn_half`). It fails if any of them is not at the level of its code at the end of a hold, and it takes the code-0 tail only from edges that enter r0 1.2 ns after the last of them came within a tenth of the supply of its level. Code 0 is held 24 half periods (12 ns), which leaves at least two edges of each direction at ss.

## Forward delay before the turning cell

At coarse code k, cell k−1 passes and cell k turns. The forward delay of cell k−1 was taken whole from the run at code 0, where cell k−1 turns as well. Its turn gate then loads x(k−1), which slows that edge and the way on to x(k). Held at code 32 at ss (`build/seg/ss_ph`, described under Remaining error), x1 to x2 takes 104.30 ps, but the run at code 0 gives 107.68 ps and the hold at 255 gives 102.55 ps, because there cell 2 passes and its turn gate does not load x2.

The bench therefore probes the inner node of each cell's forward pair (`xline.xchain.xcell0.forward` to `xcell14.forward`, inverted), which only the cell's own output inverter loads. The way in (x(k−1) to the inner node) is taken from the hold at 255, where the cell passes, and the way out (inner node to x(k)) from the run at code 0, where the next cell turns. For cell 1 at code 32 these give 47.69 and 57.40 ps, 105.09 ps together. The way into cell 0 from the input is close either way (88.68 ps held, 88.49 ps from code 0), so the change moves the boundary from 31 to 32 and not the one from 15 to 16.

## Results

The runs of this section were made before the fine stage's load fingers grew to 0.24 µm, and before the forward split. The compare's stepped sweep now holds each code 4, 6 or 10 ns (fine, half-cell and coarse steps) and takes the mean of the last two edges of each direction in the last 2.5 ns. All runs below are with both drawn cells extracted (`build/wrapped_x`, the wrapped cells with `delay_coarse` and `delay_fine` from `signoff extract`) and the schematic decoder, by hand on this machine. The differences are composed less stepped.

| Run | 0 to 1 | 7 to 8 | 15 to 16 | 247 to 248 | Other steps | Delay offset, 0 to 16 |
|---|---|---|---|---|---|---|
| ss, before this change (`build/cmp_ss`, single edges) | −12.12 ps | −3.50 ps | +10.13 ps | | within about 1.2 ps | −1.98 to +12.38 ps |
| ss, after (`build/cmp/ss1`, single edges) | +0.00 ps | −1.47 ps | −2.24 ps | −0.75 ps | −0.87 to +1.20 ps | −2.84 to +0.28 ps |
| ss, after (`build/cmp/ss2`, two edges) | +0.00 ps | −1.40 ps | −2.28 ps | −1.08 ps | −0.87 to +0.93 ps | −2.81 to +0.08 ps |
| ff, after (`build/cmp/ff2`, two edges) | +0.05 ps | −0.30 ps | −4.52 ps | −0.03 ps | −2.59 to +2.45 ps | −2.66 to +3.34 ps |

At ss every step of codes 0 to 16 and 240 to 255 now agrees within 1.5 ps except 15 to 16 (−2.28 ps). At ff the fine steps scatter by up to 2.6 ps and 15 to 16 is 4.5 ps low. The stepped sweep at ff is not consistent with itself there. The same fine step differs by up to 2.7 ps between the two runs (2 to 3 gives 7.28 ps and 242 to 243 gives 9.99 ps), and averaging two edges did not change a single figure of the 0-16 run, because at ff every period's edges repeat exactly. The composed run took 66 to 103 CPU s at ss and 79 to 109 CPU s at ff in these compares, and each stepped sweep 106 to 180 CPU s.

The signoff runs of the bench on the nominal sample (`signoff sim signoff/mulstro.toml delay --samples 0 -j 1`, extracted `delay_coarse` and `delay_fine`, schematic decoder, `build/signoff/mulstro.sim.delay` and `build/signoff/delay_ff`) gave:

| Corner | range_ps | step_ps (code) | Half-cell boundaries | Double-cell boundaries | CPU s |
|---|---|---|---|---|---|
| ss | 3341.18 | 26.27 (31) | 15.86 ps | 18.10 to 26.27 ps | 86 |
| ff | 1672.92 | 13.84 (31) | 9.42 ps | 6.00 to 13.84 ps | 113 |

Before this change the double-cell boundaries read 32 to 39 ps at ss.

The largest step of both signoff runs is at 31 to 32, so codes 24 to 40 were compared as well (`benches/delay/compare.py --runs 24-40`). At ss (`build/cmp/ss_24_40`) the stepped sweep gives 19.24 ps from 31 to 32 where the composed bench gives 26.27 ps (+7.02 ps), and 17.61 ps from 39 to 40 against 15.86 ps. The other steps agree within 1.2 ps. The step_ps of the ss run therefore comes from the composition, not from the line. At ff (`build/cmp/ff_24_40`) 31 to 32 gives 11.97 ps stepped and 13.84 ps composed (+1.87 ps), and the fine steps of the half cell passing scatter by up to 3.6 ps (24 to 25) as in the 0-16 run. The segments of that run show where it is made: cell 0 turns in 117.0 ps and returns in 116.6 ps, cell 1 in 123.4 and 108.2 ps, because r0 drives the half cell and r1 the return gate of cell 0. Since 15 to 16 reads 2.3 ps low and 31 to 32 reads 7.0 ps high, the error of the boundary segments listed under Remaining error is not the same for every cell, and no constant correction removes it.

Mismatch samples 1 and 5 at ss were compared before this change over their coarse boundaries (`build/delay-compare/ss_sample_1`, `ss_sample_5`, `ss_sample_5_96`, schematic cells), against the signoff run in `build/signoff/delay-ss`:

| Sample, boundary | Stepped | Composed |
|---|---|---|
| 1, 63 to 64 | −8.61 ps | −8.72 ps |
| 1, 71 to 72 | +21.39 ps | +20.37 ps |
| 5, 95 to 96 | +25.10 ps | +24.93 ps |
| 5, 103 to 104 | +2.28 ps | +2.04 ps |
| 5, 127 to 128 | +22.78 ps | +24.91 ps |
| 5, 135 to 136 | +2.87 ps | +2.04 ps |

In sample 5 a single boundary is 2 ps off, and the verdict of the row `delay_step` on this sample (25.10 ps stepped, 24.93 ps composed from 95 to 96) lies inside the composition's error. These samples were not rerun with the extracted cells.

## Results with the forward split

The runs of this section use both drawn cells extracted with the fine stage's 0.24 µm load fingers (`build/wrapped_x2`, made as `build/wrapped_x` from a fresh `signoff extract signoff/delay_cells.toml delay_coarse delay_fine`) and the schematic decoder. Before the split the same line read 19.53 ps from 31 to 32 (`build/seg/ss_composed`).

`benches/delay/compare.py --runs 0-16 24-40 240-255` at ss (`build/cmp/ss_split`), composed less stepped:

| Step | Stepped (ps) | Composed (ps) | Difference (ps) |
|---|---|---|---|
| 7 to 8 | 11.11 | 9.43 | −1.67 |
| 15 to 16 | 18.44 | 15.74 | −2.70 |
| 31 to 32 | 13.60 | 16.84 | +3.24 |
| 39 to 40 | 11.62 | 9.43 | −2.18 |
| 247 to 248 | 10.30 | 9.43 | −0.87 |
| Fine steps | | | −1.85 to +1.74 |

The fine steps with the half cell passing are taken at coarse code 15, and the stepped sweep gives them up to 1.7 ps apart between coarse codes 0, 1 and 15 (13 to 14, 14 to 15 and 27 to 28). The composed run took 72 CPU s, the stepped sweeps 141, 139 and 94 CPU s.

At ff (`build/cmp/ff_split`) the boundaries read 7 to 8 −0.08 ps, 15 to 16 −3.37 ps, 31 to 32 +0.42 ps, 39 to 40 −0.66 ps and 247 to 248 −0.79 ps. Its fine steps differ by −2.91 to +3.82 ps, but the stepped sweep at ff again disagrees with itself (2 to 3 gives 7.83 ps, 34 to 35 8.58 ps and 242 to 243 10.99 ps). The composed run took 90 CPU s, the stepped sweeps 185, 179 and 136 CPU s.

The table below gives the bench in sign-off, nominal and 8 mismatch samples a corner (`signoff sim signoff/mulstro.toml delay --corner CORNER -j 2`, `build/d_ss` and `build/d_ff`, extracted `delay_coarse` and `delay_fine`, schematic decoder). The last column is the sign-off run of the same line and samples before the split.

| Sample | range_ps | step_ps (code) | min_step_ps (code) | Negative boundaries | CPU s | step_ps before (code) |
|---|---|---|---|---|---|---|
| ss | 3347.92 | 18.02 (8) | 7.24 (13) | none | 76 | 19.53 (31) |
| ss, 1 | 3364.21 | 18.77 (88) | 4.87 (223) | none | 91 | 18.77 (8) |
| ss, 2 | 3356.55 | 18.59 (15) | 7.92 (3) | none | 90 | 18.51 (15) |
| ss, 3 | 3348.76 | 18.99 (0) | −1.99 (127) | 127 | 101 | 18.99 (0) |
| ss, 4 | 3343.78 | 23.79 (191) | 7.55 (5) | none | 99 | 25.69 (31) |
| ss, 5 | 3353.67 | 22.01 (159) | 7.83 (3) | none | 86 | 22.38 (31) |
| ss, 6 | 3327.29 | 26.76 (31) | 7.68 (7) | none | 85 | 29.50 (31) |
| ss, 7 | 3343.86 | 18.78 (207) | 5.58 (223) | none | 87 | 20.64 (31) |
| ss, 8 | 3342.80 | 24.93 (47) | 8.07 (3) | none | 86 | 25.25 (47) |
| ff | 1676.00 | 11.88 (8) | 3.53 (251) | none | 89 | |
| ff, 1 | 1680.35 | 11.82 (95) | 3.81 (235) | none | 112 | |
| ff, 2 | 1680.89 | 9.75 (7) | 3.35 (127) | none | 103 | |
| ff, 3 | 1675.79 | 9.76 (208) | 0.69 (111) | none | 107 | |
| ff, 4 | 1674.71 | 12.33 (31) | 3.63 (11) | none | 110 | |
| ff, 5 | 1678.13 | 10.45 (31) | 3.25 (13) | none | 81 | |
| ff, 6 | 1666.77 | 16.40 (31) | 3.37 (237) | none | 79 | |
| ff, 7 | 1674.72 | 9.34 (4) | 1.62 (223) | none | 72 | |
| ff, 8 | 1673.63 | 13.53 (95) | 4.33 (3) | none | 77 | |

Against that run the split lowers the boundary from 31 to 32 by 2.4 to 2.8 ps at ss and raises the one from 239 to 240 by 1.5 to 2.6 ps, because cell 0's forward delay starts at the input and coarse code 15 is taken from the hold at 255 alone. The other boundaries have the split on both sides and move by −1.0 to +1.1 ps. The row `delay_step` (at most 25 ps) is still missed at ss by sample 6 (26.76 ps from 31 to 32). With the error left at 31 to 32 on the nominal line (+3.24 ps), that step may lie under 25 ps in a stepped sweep, but sample 6 was not stepped. The negative boundary of ss sample 3 (127 to 128, −1.99 ps) and the largest steps of samples 4 and 5 (191 and 159) were not stepped either.

## Remaining error

Inside a coarse cell the composed and stepped steps differ by about 1 ps, which is the scatter of single edges under the 20 ps time step. ngspice restarts its integration at every corner of a code source, and an edge that passes a segment within about 0.1 ns after a code change came out up to 4 ps late (r2 to r1 at ff, sample 1, 44.1 ps otherwise). The bench leaves out of its segments every edge that starts less than 0.3 ns after a change or is on the segment then.

At a coarse boundary the path changes its turning cell, and three segments are still taken under conditions that differ from those at the code itself:

- The turn delay of cell k comes from the run at code 0, where its return output r_k loads the return gate of cell k−1 while that gate is not passing. At code 16k it is passing.
- The return delay of cell k−1 comes from the hold at 255, where r_k is driven through the return input of cell k's output gate. At code 16k it is driven through the turn input, by other transistors of that gate.
- The return delay into r0 and the tail behind it come from runs with the half cell in the other state for half of the codes. The edge on r0 is also slower when cell 0 turns than when it returns.

The table compares each such segment, split at the cells' inner nodes, with the same segment in a run held at the code (ss, both drawn cells extracted with 0.24 µm fine loads, schematic decoder, `build/seg/ss_ph` held 10 ns a code and `build/seg/ss_pc` the bench's run, mean of the last two edges of each direction).

| Segment | Code | Held (ps) | Bench (ps) | Bench less held (ps) |
|---|---|---|---|---|
| turned1 to r1 (turn of cell 1) | 16, 31 | 67.18 | 65.24 | −1.94 |
| turned2 to r2 (turn of cell 2) | 32 | 67.39 | 65.67 | −1.72 |
| r2 to returned1 (return of cell 1) | 32 | 54.51 | 52.50 | −2.00 |
| r1 to r0 (return of cell 0) | 16 | 120.91 | 116.46 | −4.45 |
| r1 to r0 | 31 | 119.11 | 116.46 | −2.65 |
| r1 to r0 | 32 | 116.69 | 116.46 | −0.2 |
| r0 to hout, half cell turning | 16, 32 | 129.15 | 132.17 | +3.02 |
| r0 to hout, half cell passing | 15 | 241.05 | 237.60 | −3.45 |

The turned gate and the return gate read about 2 ps short each, and the tail with the half cell turning about 3 ps long, so on coarse codes 2 and above they nearly cancel (whole delays −0.24 to +0.66 ps at codes 32, 47 and 48). On coarse code 1 the return into r0, which the half cell loads, reads another 2.5 to 4.5 ps short, and the whole delays at codes 16 and 31 read 2.72 and 2.59 ps short. This is what is left at 15 to 16 and 31 to 32. Every one of these segments exists only at its own coarse code, so a bench that measures them needs a hold at every coarse code, about twice the present run. Mismatch changes each cell's own transistors, so the errors also differ from cell to cell, and no single correction measured on one cell removes them.

## Attempts

The stepped sweep with the strobe phases as load, held 3 half periods a fine code as the model's runs hold it, took edges that were still in the fine stage at the code change and gave steps from −3.3 to 28.4 ps at ss. The compare therefore holds each fine code at least 4 half periods.

Splitting the tail at hout, with the way from r1 or the input to hout taken in all four cases of r0's drive and the half cell's state (extra holds at 247 and 8), made the composition worse at ss (`build/cmp/ss3_composed` against the stepped runs of `build/cmp/ss2`): 15 to 16 came to −4.8 ps and the half-cell-passing fine steps scattered by up to 2.6 ps. It cost 107 CPU s and was not kept.

Holding each coarse code 16k for a few nanoseconds would measure every boundary path directly, but it would double the bench's time. You can check a boundary that decides the row with a stepped run of the codes around it (`benches/delay/compare.py --runs`), as was done for sample 5.
