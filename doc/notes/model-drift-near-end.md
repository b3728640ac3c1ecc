# Retrain drift figure at kept edges 8 codes from the ends

## What was seen

With the kept-edge margin at 8 codes, the model bench (`signoff sim signoff/mulstro.toml model`,
block runs on the schematic) gave these drift figures, against 1.05, 1.02 and 2.46 steps at tt, ss
and ff in the last CI run with the margin at 16 codes:

| Corner | aligner_drift (steps) | Other rows |
|---|---|---|
| tt | 2.56 | read_latency 29.59 ns, aligner_settle 5664 UI, met |
| ss | 1.08 | read_latency 29.77 ns, aligner_settle 4544 UI, met |
| ff | not measured | the bench stopped: "no falling edge near code 250" |

The runs also carry the new strobe path (strobe-path-budget.md), so the block runs differ from
those of the CI run.

## Cause

The drift figure places a kept edge of each kind at `aligner.END_MARGIN` and at 255 less it, moves
the data by up to 3 steps and finds the moved edge as the mean of both slicers' crossings. At ff the
slicers cross about 4.6 codes apart on a falling edge, so a falling edge at code 247 moved 3 steps
up puts one slicer's crossing past code 255. `figures.drift` then finds no edge and the bench ends
before it prints any row.

The figure's step is the line's step at the kept code (`delay[position + 1] - delay[position]`).
Codes 239 to 240 and 247 to 248 are coarse-to-fine boundaries, so at the upper position the step
is a boundary step and not a fine step, with either margin, and it follows the fine stage's range.

A run by hand of `figures.drift` on the parameters that the ff run saved
(`build/signoff/mulstro.sim.model/spec/model/ff/parameters.json`, model) gave 3.24 steps with
kept edges at codes 16 and 239 (a rising edge at 239 with a drift of −3 steps ends at 236.0
against the moved edge at 232.76), and 3.24 with 8 and 239. With the committed tt parameters
(`mulstro/model/data/tt.json`, which predate this change) it gave 1.05 steps at 16 and 239 and
1.44 at 8 and 247 (a falling edge at code 8 with a drift of −1 step ends at 5.5 against 6.94).

## Fix

The figure's step is now the mean step over the eight codes around the kept edge, so a drift of
3 steps moves the data by 3 fine steps at either position and no longer by 3 boundary steps. The
ff model bench then ran to its end on the same cells (`signoff sim signoff/mulstro.toml model
--corner ff`, block runs on the schematic with the drawn cells extracted): read_latency 29.49 ns
and aligner_settle 6640 UI met, aligner_drift 3 steps. The drift row stays unmet and listed in
`signoff/pending`, and its loop is reworked with the retrain rules of the architecture. The
margin itself (8 codes: a 3-step drift, the dither and 4 spare codes) does not count the two
slicers' split of up to 4.7 steps at ff.
