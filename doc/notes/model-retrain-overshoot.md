# Retrain burst ends a step past the edge

## What was seen

The model bench (`benches/model/model.py`, parameters from schematic block runs) retrains from
kept edges placed at codes 16 and 239, with the data moved by 0, ±1, ±2 and ±3 steps, four noise
seeds each, 112 bursts of 64 UI a corner. Some bursts end more than one step from the moved edge:

| Corner | Bursts over one step | `aligner_drift_steps` | With the second-capture rule below |
|---|---|---|---|
| tt | 12 | 1.33 | 1.01 |
| ss | 16 | 1.09 | 1.54 |
| ff | 25 | 1.97 | 1.20 |

The specification allows one step. At ff, for example, a falling edge kept at code 239 moved to
about 238 and the code went 239, 238, 237, 236.

## Cause

Until its first reversal the aligner steps on every word. The word after a step was sampled half
at the old code, so once the code reaches the edge, the next word still carries eight samples
from the side it came from, and near the edge its vote is decided by noise and crosstalk. Half
the time it steps once more. In a 64-UI burst only three votes land (the last word's vote would
need a strobe/4 edge after the burst), so the step back never comes.

## Fix

Three attempts are recorded, none of which meets the row at every corner.

| Attempt | tt | ss | ff |
|---|---|---|---|
| The contract's step rules, the code after the last landed vote kept | 1.33 | 1.09 | 1.97 |
| A mixed word judged on its second capture alone | 1.01 | 1.54 | 1.20 |
| The logic's result rule: each vote judged at its word's mean code, the result the mean of the two judged codes around the latest change of vote, or one code (one and a half after a unanimous vote) beyond the last judged code where all votes agreed | 1.04 | 1.03 | 2.46 |

The third is what the logic (`rtl/mulstro_aligner.sv`) and the model (`aligner.retrain_result`)
now do; the figures are from the model bench with block runs on the schematic, the second lock
started 12 codes from the first. At ff a step is about 5.6 ps, and the lock's own dither and the
stated noise and jitter move a 64-UI burst's result by more than one step there, so the row stays
in signoff/pending with these figures.
