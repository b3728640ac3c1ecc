# Isolated reads: second read misread after the gate closed

## What was seen

The isolated-read run (`python3 -m mulstro.review --corner tt`, two 16-bit reads with the gate closed between them, schematic) read the first burst whole and the second with 3 errors in 16 bits, at delay codes 0 and 255. The strobe, clk500, clk250 and strobe4 of the two bursts were identical to within 2 ps relative to each burst's start, and the slicers' decisions at the strobe edges matched the sent bits in both bursts.

## Cause

The deser4 words were right, and the errors came from the way the run read them. Each deser4 retimes clk500 and clk250 on its own clock, the odd deser4 on the true phase, whose flops take a new value only while that phase is high. Between bursts the true phase rests low, so the odd deser4 keeps the divider state of the previous burst's last edge while the divider itself is reset. The first strobe edge of the next burst (the toggling preamble) therefore loads the odd slicer's idle decision into the output that this stale state selects, o1 after a burst of 10 strobe cycles instead of o3 after reset. Every output is loaded again with its proper bits later in the burst, so the final words of both bursts hold every sent bit. The run took each output's load phase from the median of that output's own transitions. In a 16-bit burst an output changes at most twice, and o1's only change in the second burst was the preamble load, so it was sampled at o3's phase and three bits came out wrong. The same kind of stray load in the first burst happened to land where it did no harm.

## Fix

`mulstro/review.py` now reads the bits as the logic does: each output holds a fixed place in the word (o0, e0, o1, e1, o2, e2, o3, e3 in wire order), read at a fixed time after strobe4 rises, two strobe periods after its load by design, and the stream may only be shifted as a whole. Both reads must land at the same place in the word. On the waves of the failing run this reads both bursts with no error at the same shift.

With the new strobe phases the path is faster, and at ff and code 0 the strobe reached the slicers 510 ps after the pads. The run skewed DQ by the strobe delay less 1.5 UI, never by less than zero, so these strobe edges fell on the data edges and the slicers decided 3 and 2 bits wrong. The run now skews DQ by the strobe delay less half a UI, taken modulo one UI, so every strobe edge lands at a bit centre whatever the path's delay. Every node of the run's deck also gets 1 GΩ to ground and the first Newton run 400 iterations, because the operating point of the whole deck failed at tt and code 255 with the new cells.

The stray preamble load is a property of the deser4 and stays. At the next burst's first strobe edge it changes one output of the previous burst's last word, in a place that depends on the previous burst's length, so the logic must have read that word by then. The same burst loads that output again before its own first word is complete.

| Isolated reads (schematic), bits compared / errors | Code 0 | Code 255 |
|---|---|---|
| tt | 16 / 0 and 16 / 0 | not completed: the operating point failed; the rerun with the new options stopped on a changed delay line |
| ss | 16 / 0 and 16 / 0 | 16 / 0 and 16 / 0 |
| ff | 16 / 0 and 16 / 0 | 16 / 0 and 16 / 0 |

The tt run at code 0 was made before the receiver change of strobe-duty-cycle.md. The ff run at code 0 was read again from its saved waves after the reader was changed to keep the part of a last word that the run ends inside, which had cut the second read to 15 bits.
