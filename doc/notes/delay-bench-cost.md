# Delay bench: CPU time of a whole-line sweep

The delay rows judge the whole line (32 coarse cells, the half cell, the fine stage and the decoder) stepped through all 256 codes on a running 1 GHz strobe, with 8 mismatch samples for the step at ss and at ff. The architecture's budget is about 40 CPU s a sample. The sweep costs more than twenty times that, so the bench stays out of `signoff/mulstro.toml` and runs as `make delay-sweep`.

## Where the time goes

The stepped sweep holds a fine step for 3 half periods, a half-cell step for 8 and a double-cell step for 12, which is 500 ns of simulated time in all. On the schematic at ss it took 931 CPU s (about 1.8 CPU s a nanosecond). ngspice takes about 64 time points a nanosecond there: the 20 ps maximum step sets 50 of them, and the edges that are always running through the 32 forward stages set the rest. Each point costs about 28 ms, three iterations of the line's 580 PSP transistors.

Even one strobe period a code (256 ns, with code changes placed exactly between edges) would need more than 16,000 points, or about 460 CPU s on the schematic. The extracted cells make it worse: Magic extracts every finger as a device of its own, so a coarse cell has 34 devices instead of 18, and a sweep of codes 0 to 16 went from 63 to 97 CPU s at tt, from 63 to 91 at ss and from 72 to 104 at ff (by hand, both cells extracted).

## Attempts

| Attempt | Run | CPU | Result |
|---|---|---|---|
| Longer maximum step, 40 ps and 100 ps | codes 224 to 255 at ss, schematic | 90 s each against 118 s at 20 ps | Steps of 4.8 to 19.2 ps at 40 ps and -52 to 90 ps at 100 ps, against 12.4 to 13.5 ps at 10 ps. Rejected. |
| Shorter holds for the half-cell and double-cell steps (6 and 8 half periods) | codes 0 to 255 at ss, schematic | stopped at code 144 | Code 144 had no rising edge in its window, because a double-cell step needs the line's whole delay to settle. Rejected. |
| Solver tolerances | codes 0 to 8 at ss, schematic | 33 s with trtol=1 and 42 s with reltol=1e-4, against 38 s | Same delays within 0.1 ps with trtol=1, a 13% saving that is far from the factor needed. Not taken. |

A 10 ps maximum step gives smooth steps (12.4 to 13.5 ps at ss on codes 224 to 255) at 226 CPU s against 118 s, and the 20 ps step scatters single steps by up to ±3 ps in the long run, which only makes the largest step read high.

## What runs instead

The delay rows stay in `signoff/pending` until the drawn cells are back in the slice and the sweep fits the budget. `benches/delay/delay.py` runs by hand (`make blocks` runs it at tt on the schematic), and the drawn cells' own configuration, `signoff/delay_cells.toml`, judges the last two double cells, the half cell and the fine stage in CI at every corner for about a minute of CPU a corner.
