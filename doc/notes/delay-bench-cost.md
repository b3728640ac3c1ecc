# Delay bench: CPU time of a whole-line sweep

The delay rows judge the whole line (32 coarse cells, the half cell, the fine stage and the decoder) on a running 1 GHz strobe, with 8 mismatch samples for the step at ss and at ff. The first budget was about 40 CPU s a sample. A stepped sweep through all 256 codes costs more than twenty times that, so the delay bench now composes every code's delay from one shorter transient (see the last section).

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

`benches/delay/delay.py` is the bench `delay` in `signoff/mulstro.toml`. It runs the line with the strobe phases as its load in one transient of 42 ns: a hold at code 255, fine steps down to 248, a jump to code 0 and fine steps up to 7. From the edges at the chain's nodes (in, x1 to x15, r0 to r15, hout, out and the true strobe phase) it takes every cell's forward, return and turn delay and each fine code's tail, and adds them up for every code. The forward delay of the cell before the turn point comes from the run at code 0, where every next cell turns, because a turning next cell loads the forward output more (1.7 to 5.6 ps at ss on the schematic, the mean of both edges).

On the schematic the composed bench took 53 to 72 CPU s a run at ss and 51 to 77 CPU s at ff, over the nominal run and 8 samples at each corner (`signoff sim signoff/mulstro.toml delay --corner ss -j 1`, and `--corner ff`, in `build/signoff/delay-ss` and `build/signoff/delay-ff`, with other work on the machine). Each corner's nine runs took about 10 minutes on one core. The extracted cells were not run, and the stepped sweep of codes 0 to 16 cost 43 to 54% more with them. The composed bench's agreement with the stepped sweep is in `doc/notes/delay-composed-accuracy.md`. The stepped sweep itself stays in `mulstro/delay.py`, which the model's block runs use, and `python3 -m mulstro.delay` runs it by hand.
