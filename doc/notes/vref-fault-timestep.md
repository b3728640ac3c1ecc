# vref bench: threshold session stopped under the ladder fault at ff

## What was seen

In the CI run, the fault that draws the ladder's step resistors long made the vref bench exit at ff with "Timestep too small" on the slicer's clock node, so signoff counted the fault as a crash and not a catch. The same bench without the fault ran at every corner and sample.

## Cause

The fault moves every tap, so the threshold searches start from other levels. At ff one of those decks lands a decision on a clock edge where the trapezoidal integrator's step collapses. Rerun by hand with gear integration, the same deck finished.

## Fix

The bench reruns a threshold session with gear integration when ngspice reports a time step too small, and says so in its log; every other session keeps its trapezoidal result. Applied by hand to a copy, the fault then gave 8.53 mV at ff, over the 8 mV limit. The whole CI run was not repeated after this change.
