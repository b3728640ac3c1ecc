# Retrain on a line whose code size changes

## What was seen

The logic bench slows the line by 0.6% before each of ten retrain bursts (6% in all) and checks
that every DQ's sampling code stays within one code of its bit centre from the second burst on.
On the typical parameters written before the model's tails and retrain rules changed, the worst
DQ stayed within 0.5 to 1.0 codes. With `mulstro/model/data/tt.json` written again from the model
bench at tt (both drawn cells extracted, 40 ns edge runs, `build/model_int_tt`), the same case
gave 0.5, 1.0, 0.75, 0.75, 0.25, 0.75, 1.25, 1.5, 1.25 and 1.0 codes after bursts 1 to 10
(`signoff sim signoff/mulstro.toml logic --corner tt`, `build/logic_int`). The model's own case
(`aligner_spacing_change_steps`) gave 1.22 steps at tt in the model bench of the same run.

## Cause

Three errors add up, each up to about half a code:

- The line takes a whole code, and the midpoint of the kept edges has half-code resolution.
- A retrain's result is the midpoint of two judged codes, so it too lies on the half-code grid.
- The split between the swapped locks, which the sampling code adds to the midpoint, is kept in
  codes from the last full deskew and is not rescaled when the code size changes.

## Status

Not fixed. The check stays in the logic bench as a listed miss, which prints its verdict and
figures but is counted under `listed_misses` instead of `logic_failures`, and the open item is
`review-retrain-loop` in `signoff/pending`. The model's pytest case on the committed parameters
(`tests/test_model_retrain.py`) gives up to 1.03 steps on the line that speeds up by 6% and is
marked as an expected failure with the same reason; the slowing case passes. Candidate fixes, not tried: rescale the split by the
ratio of the kept edges' spacing to the spacing at the last deskew, and keep the sampling code's
half code by alternating the two nearest codes between words.
