# RTL places of the deser4 outputs

## What was seen

The RTL 1:8 and the aligner took the deser4 outputs in the order e0, o0, e1, o1 and so on, and
the logic bench played them in that order, 0.5 ns apart from 0.25 ns after strobe/4 rose. The
lane's read decks of the CI run on commit b362063 (schematic with the drawn cells extracted) show
another order and phase. Measured from strobe/4 rising, the outputs change at:

| Output | tt (ns) | ss (ns) | ff (ns) |
|---|---|---|---|
| o0 | 1.22 | 1.29–1.32 | 1.16–1.17 |
| e0 | 1.72–1.74 | 1.76–1.82 | 1.64–1.68 |
| o1 | 2.22–2.23 | 2.28–2.32 | 2.13–2.17 |
| e1 | 2.72–2.74 | 2.80–2.82 | 2.64–2.68 |
| o2 | 3.20–3.23 | 3.28–3.32 | 3.16–3.17 |
| e2 | 3.72–3.74 | 3.80–3.82 | 3.65–3.68 |
| o3 | 0.21–0.23 | 0.30–0.31 | 0.16–0.17 |
| e3 | 0.68–0.74 | 0.75–0.82 | 0.63–0.68 |

Strobe/4 rises 0.26 ns after the first strobe edge through the gate, and every four edges after it.

## Cause

The odd deser4 files the decision of the falling strobe edge ahead of the even slicer's decision in
the same slot, so o[k] holds the bit before e[k]. The RTL paired them the other way, which swaps
every pair of bits in the stream. The bit-slip cannot undo a swap, and the bench hid it because
its player used the RTL's order.

## Fix

The read path places o0, e0, o1 and so on in time order, and each reference search takes its own
slicer's bits from the new places. The bench plays decision h of a burst (the even slicer's on
rising strobe edges) on output o or e by its place in the word, 0.96 ns after the decision, and
raises strobe/4 0.25 ns after strobe edges 0, 4, 8 and so on, as the lane does at tt. The
aligner takes o0, e0, o1 and e1 on the rising strobe/4 edge and the other four on the falling
edge, which keeps every capture at least 1.16 ns from its output's change at every corner in the
table. The bench checks that distance on every burst (1.20 ns at worst in the model's run).
