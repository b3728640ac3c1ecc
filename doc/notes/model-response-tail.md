# Model edge responses: the tail outlives 6 ns

## What was seen

With 6 ns of edge response, the DQ's falling response was still moving 4 mV/ns at its end, and
the level 6 ns after a rising edge was 10 mV short of the idle level at tt. The first neighbour's
crosstalk response, which started there, carried the DQ's own tail in it.

## Cause

The channel's skin and dielectric branches have corner frequencies near 30 MHz, so about 2% of the
swing settles with time constants of about 6 ns. The model treats every edge older than its
response as settled, so a short response moves a few millivolts of that tail into a DC error.

## Fix

The block run now steps the neighbour first (4 ns of crosstalk response, which settles quickly),
then gives each DQ edge 16 ns (`mulstro/model/blocks.py`, `pulse_events`). The transient runs
with a 50 ps maximum step (the responses move by 1.5 mV at most against a 25 ps step), so the
longer run costs less CPU than the first one did.

## Later

16 ns was still too short. At ss the level 16 ns after the rise lay 2.7 mV below where the fall
began, and the waveform added that shortfall once for every transition in its memory. Each edge
now gets 40 ns, and the block run fails when the rise and the fall end more than 0.5 mV apart
(`doc/notes/model-polarity.md`).
