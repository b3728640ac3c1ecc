# Retrain with no drift

## What was seen

On the stand-in receiver, retrains with no drift, one on each kept edge, moved the sampling code of one DQ by two codes. An earlier fix (a retrain that reversed kept the mean of its last two codes) did not cure it, and on the model a retrain after a drift of one step moved the sampling code of DQ7 by three codes.

## Cause

A 64-UI preamble gives three votes. The first is judged at the kept code, but each later word holds one capture at the code before the last step and one at the code after it, so the vote compares the edge with the mean of the two codes. Near the edge that word can vote once more in the same direction, the code goes two codes past the edge, and the third vote turns it back. Keeping the codes (the last one, or the mean of the last two) then lands up to two codes from the edge. The logic bench also played the captures later than the aligner's latency rule: the first half of a capture followed the code of the edge before, so up to all of the next vote word was sampled at the old code.

## Fix

The aligner keeps the code at which each capture was taken and judges every vote at the mean code of its word. A retrain whose vote changes keeps the mean of the two judged codes around the latest change (ties count as a vote of their own). A retrain whose votes all agree keeps one code beyond its last judged code, because its last step was never judged, or one and a half codes where that last vote was unanimous (all 16 samples one way) and so lay well clear of the edge. With the latency rule and three votes, a three-step drift steps on every vote and lands within one code, and no drift lands within one code of the kept edge. A script run of the model's own aligner mirror at tt (kept edges at codes 16 and 239, drifts of 0 to ±3 steps, four seeds, 112 bursts) left 19 bursts more than one step from the moved edge with the contract's last code (worst 1.60 steps) and 1 with this rule (1.10 steps, a one-step drift where noise turned the last vote).

The logic bench now plays each DQ one strobe/4 cycle at a time, after the edge that registers the code, as the latency rule states. It checks four retrains with no drift (each move and the total one code at most) and drifts of one and three steps each way (within one code of the drift), on the model receiver. With the older rule the one-step drift case fails on the model. The rule without its unanimous case also passed these cases with the first two or four bits after each step played at the old code; that run was not repeated with the final rule.
