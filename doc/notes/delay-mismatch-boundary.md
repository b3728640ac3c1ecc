# Delay line: boundary steps under mismatch

## What was seen

The delay bench composes every code's delay of the whole line (schematic, strobe phases as load) at each mismatch sample. `signoff sim signoff/mulstro.toml delay --corner ss -j 1` (run folders under `build/signoff/delay-ss/spec/delay`) gave these figures at ss:

| Sample | Largest step (ps), at code | Least boundary step (ps) | Negative boundary steps, of 31 | Range (ps) |
|---|---|---|---|---|
| none | 13.43, 11 | +4.15 | 0 | 3119.3 |
| 1 | 20.37, 7 | −8.72 | 9 | 3131.3 |
| 2 | 15.03, 175 | −0.37 | 2 | 3127.7 |
| 3 | 13.93, 8 | −1.25 | 3 | 3106.1 |
| 4 | 13.98, 8 | −2.47 | 2 | 3095.2 |
| 5 | 24.93, 95 | +2.04 | 0 | 3097.8 |
| 6 | 17.21, 111 | −5.29 | 2 | 3104.3 |
| 7 | 23.33, 175 | +4.29 | 0 | 3119.2 |
| 8 | 16.44, 7 | −4.87 | 3 | 3122.8 |

At ff (`build/signoff/delay-ff`) every sample meets the row:

| Sample | Largest step (ps), at code | Least boundary step (ps) | Negative boundary steps, of 31 | Range (ps) |
|---|---|---|---|---|
| none | 7.88, 111 | +1.50 | 0 | 1443.0 |
| 1 | 10.06, 7 | −4.14 | 5 | 1448.5 |
| 2 | 8.43, 31 | +1.63 | 0 | 1448.8 |
| 3 | 7.35, 79 | −1.32 | 1 | 1443.5 |
| 4 | 10.94, 223 | +0.25 | 0 | 1435.1 |
| 5 | 12.91, 239 | +3.09 | 0 | 1436.9 |
| 6 | 13.46, 111 | −0.60 | 1 | 1439.3 |
| 7 | 13.79, 191 | +3.18 | 0 | 1448.4 |
| 8 | 8.08, 110 | −1.21 | 2 | 1443.7 |

At ss six of the eight samples are not monotonic, and sample 5 comes within 0.1 ps of the 25 ps row. At ff four samples are not monotonic. Stepped sweeps with the same samples' headers confirm both: −8.61 ps from 63 to 64 in sample 1, and 25.10 ps from 95 to 96 in sample 5, which misses the row where the composed bench gives 24.93 ps (`doc/notes/delay-composed-accuracy.md`).

An earlier stepped run over codes 0 to 23 at ss (seeds 1 to 4 of the kit's mismatch models, by hand) gave +21.5 and −0.04 ps at 7 to 8 and 15 to 16 for seed 1, and seed 1 at ff gave +11.3 and −0.25 ps.

## Cause

In sample 1 every boundary where c3 rises (x7 to x8) is +20.37 ps and nine of the fifteen boundaries where a double cell steps (x15 to x16) are negative, down to −8.72 ps. The half cell's step is about 10 ps longer than half of a double cell's step in that sample, and each double cell's own step differs from the next by several picoseconds, while the fine range is one for the whole line. A boundary step is the coarse step there less the fine range, so the nominal margin of about 4 ps at the double-cell boundaries at ss is smaller than the spread that mismatch gives. The half cell, its dummy load and the turn and return gates are NAND gates of 0.35 and 0.4 µm.

## Fix

Not fixed. Larger gates in the coarse cells, the half cell and its dummy reduce the spread of each step, and a fine range near 0.85 of a coarse step moves every boundary step up; neither was tried here. The coarse cell and the fine stage are being redrawn, so the samples must be run again on the drawn cells.
