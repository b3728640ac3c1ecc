# Delay bench: composed delays against the stepped sweep

The delay bench (`benches/delay/delay.py`) adds up every code's delay from segment delays that it measures in one transient (see `doc/notes/delay-bench-cost.md`). `make delay-compare` runs the stepped sweep of codes 0 to 16 and 240 to 255 on the same line and load beside it and prints the difference of every adjacent step. You can compare other codes or a mismatch sample with `benches/delay/compare.py --header FILE --runs FIRST-LAST`.

## What was seen

All runs below are on the schematic, by hand on this machine.

| Run | 28 fine steps | 7 to 8 | 15 to 16 | 247 to 248 |
|---|---|---|---|---|
| ss (`build/delay-compare/ss`) | −1.17 to +0.87 ps | +1.19 ps | −5.28 ps | +1.34 ps |
| ff (`build/delay-compare/ff`) | −1.28 to +0.81 ps | −1.46 ps | −0.64 ps | −0.88 ps |

The differences are composed less stepped. At ss the stepped sweep gives 12.48 ps from 15 to 16 where the composed bench gives 7.20 ps. The delays themselves agree within −3.5 to +1.8 ps at ss and −2.5 to +1.4 ps at ff. The composed run took 65 and 68 CPU s at ss and ff in this comparison, and each stepped sweep 65 to 80 CPU s.

Two mismatch samples at ss were compared over coarse boundaries with their own headers (signoff's samples 1 and 5, `build/delay-compare/ss_sample_1`, `ss_sample_5` and `ss_sample_5_96`). The composed figures are those of the signoff run in `build/signoff/delay-ss`:

| Sample, boundary | Stepped | Composed |
|---|---|---|
| 1, 63 to 64 | −8.61 ps | −8.72 ps |
| 1, 71 to 72 | +21.39 ps | +20.37 ps |
| 5, 95 to 96 | +25.10 ps | +24.93 ps |
| 5, 103 to 104 | +2.28 ps | +2.04 ps |
| 5, 127 to 128 | +22.78 ps | +24.91 ps |
| 5, 135 to 136 | +2.87 ps | +2.04 ps |

In sample 5 the composed bench gives 24.91 ps from 127 to 128, where the stepped sweep gives 22.78 ps, so a single boundary can be 2 ps off. Its largest step, 24.93 ps from 95 to 96, meets the 25 ps row, but the stepped sweep gives 25.10 ps there, so the verdict of the row `delay_step` on this sample lies inside the composition's error. The negative boundary of sample 1 is real.

## Cause

Inside a coarse cell the composed and stepped steps differ by about 1 ps, which is the scatter of single edges under the 20 ps time step. The stepped sweep takes one edge a code, and the composed bench takes the mean of eight edges for each segment, so most of that scatter is the reference's. ngspice restarts its integration at every corner of a code source, and an edge that passes a segment within about 0.1 ns after a code change came out up to 4 ps late (r2 to r1 at ff, sample 1, 44.1 ps otherwise). The bench leaves out of its segments every edge that starts less than 0.3 ns after a change or is on the segment then.

At a coarse boundary the path changes its turning cell, and three segments are taken under conditions that differ from those at the code itself:

- The turn delay of cell k comes from the run at code 0, where its return output r_k loads the return gate of cell k−1 while that gate is not passing. At code 16k it is passing.
- The return delay of cell k−1 comes from the hold at 255, where r_k is driven through the return input of cell k's output gate. At code 16k it is driven through the turn input, by other transistors of that gate.
- The return delay into r0 and the tail behind it come from runs with the half cell in the other state for half of the codes.

Mismatch changes each cell's own transistors, so these errors differ from cell to cell and no single correction measured on one cell removes them.

## Attempts

The stepped sweep with the strobe phases as load, held 3 half periods a fine code as the model's runs hold it, took edges that were still in the fine stage at the code change and gave steps from −3.3 to 28.4 ps at ss. The phases add about 200 ps behind the fine stage, so the compare holds each fine code 4 half periods, after which no measured edge is in flight.

Not fixed. Holding each coarse code 16k for a few nanoseconds would measure every boundary path directly, but it would double the bench's time. You can check a boundary that decides the row with a stepped run of the codes around it (`--runs`), as was done for sample 5.
