# One retrain's error at the ends of the line

## What was seen

The logic bench moves each DQ's data edge so that kept edge A lies at code 8 (or B at 247),
drifts it by 0, ±1, ±2 and ±3 steps and retrains that edge once, on the model at tt. Against the
kept edge moved with the data (the full lock it came from), the byte's mean error stays within
0.64 codes in every case and no retrain reaches an end. Single edges land more than one code
away in 11 of 112 retrains: nine by 1.06 to 1.67 codes, and two by 2.31 and 2.57 codes (drift
+2, DQ5 at the lower end and DQ1 at the upper end). These figures come from the logic bench run
of commit 04f021b (RTL on the model's typical parameters).

## Cause

A 64-UI burst judges four words of six to eight samples, and near the edge noise turns a vote.
The figure agrees with the model's open drift row (1.40 steps at tt).

## Fix

None in the logic. The bench's check takes no end reached and the mean error within one step,
which a lost or reversed step breaks, and prints every edge's error. A noise-free vote point was
tried as the reference and set aside, because the full locks settle 0 to 3 codes above it.
