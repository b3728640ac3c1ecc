# Lane on a short channel: reference search finds no edge

## What was seen

The lane at tt on a 30 mm trace with 0.5 nH per package (`python3 benches/lane/lane.py --corner tt --trace-mm 30 --package-nh 0.5`, schematic block runs, 2.57 dB of insertion loss at 1 GHz) stopped before its transistor decks with "reference search of slicer a set its error flag". Both slicers' searches ended on the middle code 32 with the flag set.

## Cause

On this channel the read eye at the trained sampling phase is wider than the reference ladder. On the model's read that the search ran on, the highest 0 lay at 0.594 V and the lowest 1 at 1.101 V, while the taps of the tt corner (with the slicer's offset) span 0.609 to 1.062 V. Every tap reads the pattern, so the search finds an error at neither end, and `rtl/vref_search.sv` flags such a search and keeps the middle code by design (see the note on eyes wider than the ladder). On the default channel the same levels are 0.672 and 1.027 V at tt and 0.635 and 0.974 V at ss, inside the taps, because the 60 mm trace's loss closes the eye's inner levels.

## Fix

None in the slice yet. A channel with less than about 3 dB of loss needs either a search that centres the tap between the two ends where both pass, or a ladder that spans the eye of a short channel. The lane bench treats the flag as a failure, as it must. The channels run by `make channels` are a 45 mm trace with 0.75 nH packages and a 90 mm trace with 1.5 nH packages.
