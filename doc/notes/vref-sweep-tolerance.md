# Reference tap sweep: step error from the solver tolerance

## What was seen

A tap sweep of the ladder and both selectors with the slicer's input devices as loads gave a largest step of 7.361 mV at tt and a smallest of 7.01 mV. The same sweep with the whole slicers as loads gave 7.19 mV and 7.18 mV, and the ladder's unit ratios allow only 7.19 mV.

## Cause

With the default relative tolerance of 1e-3, ngspice stops iterating once each node is within about 0.8 mV at these tap voltages. A DC sweep warm-starts every point from the last one, so how close a tap lands depends on how many iterations that point happened to need, and a 7 mV step can be off by a few tenths of a millivolt. The slicer loads only made the iterations longer, which hid the error.

## Fix

The tap sweep runs with reltol=1e-5 and walks the codes in Gray order, so that one code bit changes from point to point. Gray order cut the sweep with slicer loads from 1,449 to 1,051 Newton iterations. With the input devices as loads and reltol=1e-5, the 65-point sweep takes 8.9 CPU seconds at tt and gives steps of 7.18 to 7.19 mV at every code.
