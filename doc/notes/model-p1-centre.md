# Sampling code off the bit centre

## What was seen

The model bench deskews at the middle reference code from all 256 start codes, with the DQ on
time and 0.5, 1, 1.5 and 2 UI late, and prints `aligner_centre_error_steps`. That figure is the
largest distance from a deskew's sampling code to the middle of the true codes of its two final
edges, where an edge's true code is the mean of the two slicers' noiseless crossings. The review
of the changed plan (finding P1) allows one step at every corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| `aligner_centre_error_steps` | 1.13 | 0.67 | 2.39 |
| Starts over one step, of 1280 | 597 | 0 | 1280 |
| Step near the final codes (ps) | 8.2 | 12.4 | 5.7 |

## Cause

Every error was broken into its parts from the same deskews (final locks, each slicer's crossing
on each final edge, the midpoint and the rounded code). Codes are steps of the line.

| Part (codes) | tt | ss | ff |
|---|---|---|---|
| Odd slicer's crossing less the even one's, rising-kind edges | +0.44 | −0.14 | +1.16 |
| The same on falling-kind edges | −3.86 | −1.83 | −7.78 |
| Midpoint of the final locks less the true centre | −1.01 to −0.51 | −0.63 to −0.13 | −2.15 to −1.62 |
| Final lock less the crossing of the slicer that decides its ties | −0.32 to +0.69 | −0.31 to +0.69 | +0.02 to +0.69 |
| Sampling code less the midpoint (rounding) | −0.25 to +0.50 | −0.25 to +0.50 | −0.25 to +0.50 |

A tied vote follows the even slicer on rising-kind edges and the odd slicer on falling ones, so
each final lock settles on one slicer's crossing and never between the two. On a rising-kind
edge the even slicer sees the data rise and the odd slicer sees it fall, and on a falling-kind
edge the reverse. The slicers' crossings therefore differ by the odd phase's extra lag (the same
sign on both kinds, 11 to 19 ps from `odd_lag_s`) and by the data's own rise-fall skew at the
middle reference tap (opposite signs on the two kinds). The split of ties by edge kind cancels
the lag, but the midpoint keeps half of the rise-fall skew, which is 2.2 codes (18 ps) at tt,
0.9 codes (10 ps) at ss and 4.5 codes (25 ps) at ff. That puts the midpoint about 1.1, 0.4 and
2.2 codes early. No fixed tie rule removes it, because ties that follow one slicer on both kinds
leave half the lag instead (0.9, 0.5 and 1.7 codes).

The other parts are smaller. A lock is the mean of its dither in half codes, and crosstalk tilts
the dither, so a lock lies between −0.3 and +0.7 code from its slicer's crossing. The rounding
to a whole code adds up to half a code. The stated noise and jitter (2 mV and 1 ps rms) matter
little: with both set to zero the worst error was 1.01 steps at tt and 2.39 at ff.

## Attempts

One attempt was made, and it met the row at every corner.

After the final pair settles (and after any move away from an end), both final edges are locked
again from the pair's codes with each tie handed to the other slicer, so the four locks cover
both slicers on both edges. The sampling code is the mean of the four locks, rounded half up. The
kept edges stay the pair locked under the usual rule, so a retrain burst still lands on the
same slicer's crossing. The sequencer keeps the split (the swapped locks' sum less the pair's sum)
and adds it to the kept edges each time it sets the sampling code after a retrain. The deskew
after reference training runs the swapped locks too. The aligner takes the swap as one more
input from the sequencer (`swap_i`), and the model mirrors it (`aligner.Loop.lock(swap=True)`,
`aligner.centre_code`).

| Figure | tt before | tt after | ss before | ss after | ff before | ff after | Limit |
|---|---|---|---|---|---|---|---|
| `aligner_centre_error_steps` | 1.13 | 0.13 | 0.67 | 0.33 | 2.39 | 0.61 | ≤1 |
| `aligner_settle_ui` | 4336 | 5856 | 3360 | 4480 | 5376 | 7072 | ≤8192 |
| `aligner_drift_steps` | 1.04 | 1.05 | 1.03 | 1.03 | 2.46 | 2.46 | ≤1 |
| `aligner_failed_starts` | 0 | 0 | 0 | 0 | 0 | 0 | |
| `timing_margin_ui` | 0.372 | 0.370 | 0.375 | 0.375 | 0.371 | 0.371 | |
| `read_latency_ns`, architecture's logic cycles | 32.65 | 32.65 | 32.83 | 32.83 | 32.55 | 32.55 | ≤40 |

The drift figure at tt moved by 0.01 step. The reference training starts from the first deskew's
sampling code, which moved, and it now picks taps 34 and 35 instead of 35 and 34. The drift
bursts run at those taps. The drift row stays unmet at tt and ff, as before.

The two swapped locks cost about 1,500 UI at tt and 1,700 UI at ff. The logic bench's first
deskew now uses 7,168 UI of 1010 in six locks, against 5,120 in four, which leaves 1,024 UI to
the 8,192 limit.

| Logic bench, typical model parameters | Before | After |
|---|---|---|
| Failures of 31 checks | 0 | 0 |
| Sampling code at bit centre, worst (codes) | 0.75 | 0.50 |
| First deskew (UI of 1010) | 5120 | 7168 |
| Retrain without drift, largest move (codes) | 1 | 1 |
| Retrain drifts of ±1 and ±3 steps | pass | pass |

## Result

The sampling code now lies within 0.61 step of the bit centre at every corner, from every start
code and DQ skew that the model bench tries. A retrain with no drift moves the code by one code
at most on the logic bench. The logic is clean in Verilator lint and in the Yosys synthesis
check.

The runs behind each figure are listed here.

| Figure | Run |
|---|---|
| Model figures at tt | `mulstro.model.figures.run` on the committed typical parameters, and `benches/model/model.py --corner tt` end to end, which gave the same figures with a read latency of 29.59 ns through the RTL read path |
| Model figures at ss and ff | `mulstro.model.figures.run` on parameters written by `python3 -m mulstro.model.parameters` from schematic block runs at that corner, the runs that the model bench makes |
| Figures before the change | The same runs on the project before the change, with the same parameter files |
| Breakdown and the run without noise | `mulstro.model.figures.deskew_all` on the same parameters, the sampler's own noiseless crossings |
| Logic bench | `benches/logic/run.py` with the model receiver at typical parameters |
