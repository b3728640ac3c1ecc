# Reference search judged one slicer a cycle

## What was seen

To make the logic smaller for its flow, the reference search judged its sixteen slicers one a
cycle after each dwell, through one shared adder, and started the settle words only after the
last one. The whole logic fell from 24,428 to 23,257 cells (Yosys, mapped to the kit's typical
Liberty without ORFS), but the logic bench then failed one check: after a retrain on a line 6% slower, the worst DQ sat
1.5 codes from the bit centre against a limit of 1.0. Three slicers had trained one tap away from
before (DQ5 A 39 to 38, DQ6 B 34 to 33, DQ7 B 32 to 33). These figures come from logic bench
runs on this branch (RTL on the model's typical parameters).

## Cause

The sixteen judging cycles delay every later dwell, so each dwell reads other words of the
PRBS and, near the eye's edge, another code fails first. The check that failed was already at
its limit (1.0 codes) with the taps of the parallel search.

## Fix

The search judges every slicer at the end of its dwell again, as before. Its settle, dwell and
time-out counters stay shared by the sixteen slicers, and its checkers report only whether a word
had an error, because the search reads no more than that. With this search the logic bench finds
the same taps as the branch it was merged from and passes every check.
