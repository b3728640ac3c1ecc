# vref bench: threshold session stopped under the ladder fault at ff

## What was seen

In the CI run, the fault that draws the ladder's step resistors long made the vref bench exit at ff with "Timestep too small" on the slicer's clock node, so signoff counted the fault as a crash and not a catch. The same bench without the fault ran at every corner and sample.

## Cause

The fault moves every tap, so the threshold searches start from other levels. At ff one of those decks lands a decision on a clock edge where the trapezoidal integrator's step collapses. Rerun by hand with gear integration, the same deck finished.

## First fix, and why it did not hold

The bench first reran a threshold session with gear integration when ngspice reported a time step too small. The next CI run still counted the fault as a crash: signoff voids any run in which ngspice printed an error, and the first, trapezoidal session had printed one before the rerun. The fault's patch had also gone stale against the ladder (its context named an 87-unit bottom string; the ladder now has 85), so it applied only with fuzz.

## Fix

Every threshold session now runs with gear integration from the start, with no rerun, and the fault's patch was written again against the current ladder. Through `signoff sim` on a copy (vref bench only): without the fault, vref_step 7.19 / 6.83 / 7.55 mV and rx_offset worst 5.90 / 5.80 / 6.19 mV over 16 samples at tt / ss / ff, the same steps as the trapezoidal runs; with the fault at ff, 8.53 mV, over the 8 mV limit, and no ngspice error.
