# Delay line: boundary step turns negative under mismatch at ss

## What was seen

The stepped delay bench at ss with the kit's mismatch models (mos_ss_mismatch, codes 0 to 23, seeds 1 to 4) gave boundary steps of +21.5 and -0.04 ps at codes 7 to 8 and 15 to 16 for seed 1, against +8.6 to +12.3 ps for seeds 2 to 4 and +9.0 and +13.2 ps without mismatch. One of the four samples is therefore not monotonic, although its largest step (21.5 ps) is still below the 25 ps limit. At ff (mos_ff_mismatch, codes 0 to 23) seed 1 gave +11.3 and -0.25 ps against +6.0 and +5.9 ps without mismatch; only that seed was run at ff.

## Cause

The two boundary steps of seed 1 move by the same amount in opposite directions, so the half step is about 10 ps longer than half of the double-cell step in that sample, while the fine range is unchanged. The half cell, its dummy load and the turn paths of the first double cells are built from NAND gates of 0.35 and 0.4 µm, and mismatch between the half cell and a double cell moves the boundary steps by several picoseconds.

## Fix

Not fixed. The fine range is set at about 0.90 of a coarse step, which leaves about 10 ps of margin at ss. Larger gates in the half cell and its dummy, or a fine range near 0.85 at every corner, would widen the margin; neither was tried. Only four samples at ss and one at ff were run, each over codes 0 to 23.
