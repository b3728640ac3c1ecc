# Gate probe window

## What was seen

The gate search ended on a delay far too early, so that the gate of a one-word read closed before
the preamble's first strobe edge. Every short read then lost its data, while long training bursts
still worked because their gate stays open for the whole burst.

## Cause

Each probe opened the gate for the same 7 UI that a two-UI burst needs. A delay that opens the gate
too early also closes it before the preamble, so the probe passed only inside a window of about
3 UI and failed on both sides of it. The binary search assumes that every delay below a passing one
also passes.

## Fix

A probe keeps the gate open for 40 UI from its delay, so every delay up to the latest one that
passes the preamble's first rising edge passes too, and the binary search holds. The probe counts
strobe/4 edges only, which an idle strobe after the burst cannot raise. The logic bench checks that
the trained gate opens inside the static part of the preamble.
