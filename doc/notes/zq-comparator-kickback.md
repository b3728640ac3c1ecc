# ZQ comparator: kickback moved the trip with the node

## What was seen

In the first zq bench runs at tt (no mismatch), the comparator's trip, taken as the sense node
minus the reference, was +23 mV with the inputs straight and +23 mV with them swapped. An
offset of the slicer itself changes sign with the swap, so this one could not be cancelled, and
the pull-up replica settled about 7% low. Putting 0.6 pF on the divider alone made it worse
(+36 mV in both states).

## Cause

The StrongARM kicks back into both of its gates at each decision. The sense node reached the
swap through the input select and the swap (two switches in series), the reference through the
swap alone, and the divider is a 2 kohm source against the pad's stiff one. The kickback was
common-mode at the slicer, but the two unequal source paths turned it into a difference that
follows the node, not the slicer, so the swap leaves it in place.

## Fix

Both swap inputs now see the same path and a stiff source: the reference passes an always-on
switch of the same size as the select switch (cells/zq_select.sch), the divider has 0.6 pF of
MIM, and each slicer input carries 100 fF of MIM behind the swap (cells/zq_swap.sch), which
holds the kickback to a small common-mode step. The trip at tt is now within the bench's
0.6 mV resolution of zero in both states, and with mismatch the two states have opposite
signs (about 4 mV sigma each), as an offset the swap cancels should.
