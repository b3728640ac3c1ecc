# Model slicer run: every slicer decided one

## What was seen

The first aperture run of the model's slicer bench clocked 110 slicers at once, each with its own
input step but all sharing one reference node behind a single 50 Ω resistor. Every slicer decided
1, including those whose input sat 10 mV below the reference, so no flip time could be found.

## Cause

Each StrongARM kicks its inputs when its tail turns on. With 110 of them on one reference node the
kicks added up to a dip far larger than the overdrive, so the reference fell below every input.

## Fix

Every slicer of the bench gets its own 50 Ω reference resistor from the shared source, so the
kickback of one slicer reaches no other (`mulstro/model/blocks.py`, `slicer_deck`). The run then
gives a sampling instant 28 ps after the clock crossing and an aperture of 28 ps (10% to 90% of
the sampling weight) at tt.
