# ZQ flags of an earlier run

## What was seen

After a ZQ run without the resistor, a full training with the resistor in place reported the ZQ
error flag, although its codes came out right.

## Cause

zq_cal keeps done and error set until its next start, and clears them two cycles after the start
pulse. The sequencer read them in the first cycle of the new run and took the old error.

## Fix

The sequencer ignores done and error for the first three cycles of its ZQ step. The logic bench runs
the missing-resistor case first and the full training after it, which covers this order.
