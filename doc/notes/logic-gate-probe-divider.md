# Gate probe against the divider's real phase

## What was seen

With the logic bench raising strobe/4 on the first strobe edge through the gate, as the lane's
divider does, the gate search ended one to two strobe cycles late, and the check that the gate
opens inside the static preamble failed (the last probe's gate passed none of the first
preamble edge). The bench had raised strobe/4 two strobe edges later, which the search relied on.

## Cause

A one-word probe carries 11 rising strobe edges. Strobe/4 rises on edges 0, 4 and 8, so a gate
that misses the first one or two edges still counts three rising strobe/4 edges. Falling edges
(2, 6 and 10) tell the cases apart, but where a late gate leaves strobe/4 high, the divider's
reset at the gate's close pulls it low (the lane's waveforms show that reset edge at the start of
the deck), which adds a third falling edge.

## Fix

The aligner counts falling strobe/4 edges, and the sequencer takes a probe's counts on every
clk125 edge while the gate pattern is still open, so the divider's reset edge, which follows the
close, is never counted. The probe's last strobe edge reaches the aligner at least 15 ns before
its 64-UI window closes, so the count it keeps is settled. The bench now pulls strobe/4 low
1.2 ns after the gate closes. With the count of rising edges kept in the aligner, the same
bench fails the static-preamble check (run in a copy of this change).
