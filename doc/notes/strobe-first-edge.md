# Strobe path: first edge of a burst late at the slow corner

## What was seen

The first strobe edge of a read burst reached the slicers later than the steady edges that followed it. On the strobe bench with the first strobe path (schematic, ss, delay code 0) the first rising edge of the true phase came 64 ps later after its pad crossing than the edges of the third to seventh cycles.

## Cause

The first edge and the steady edges start from different levels. The first edge follows a static-low preamble, so the line's weakly loaded last stage starts it from the rail. In a running strobe that stage does not settle within half a period at ss, so every later edge starts part way up and crosses the buffers' threshold sooner. The lag was a second symptom of the weak last stage described in strobe-phases.md, not of the DQS receiver or the gate.

## Fix

With the restoring inverter of `strobe_phases` as the line's only load, the last stage reaches the rails in every half period, and the first edge lags the steady edges by 6 ps at ss, 8 ps at tt (strobe bench, code 0, schematic). The bench prints this figure as `first_edge_lag_s` at every code.
