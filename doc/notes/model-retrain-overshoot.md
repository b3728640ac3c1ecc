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

Not made. The step rules belong to the logic, and the model mirrors them exactly. Judging a word
that was sampled partly at the old code on its second capture alone (the model's
`second_capture_rule`, not the contract's rule) helps at tt and ff but not at ss, where eight
samples are too few near the edge. The row stays unmet until the logic and the model share a
rule that meets it.
