# ZQ comparator: slow decision at ss and -40 C

## What was seen

At the crossed corner ss, -40 C, 1.14 V, the zq bench stopped with "comparator with select 0
swap 1 found no trip within +/-80 mV". With 50 mV of input difference the slicer's output had
reached only 0.40 V when the bench read it, 1 ns after the cal_clk edge.

## Cause

The comparator works at VDDQ/2 (0.57 V at 1.14 V), which leaves the slicer's NMOS input pair
little gate drive when it is cold and slow. The decision at 50 mV took 1.2 ns there. The bench
read the decision after 1 ns, much sooner than the logic does.

## Fix

The bench now reads the decision at the end of the evaluation half of the 125 MHz cal_clk,
3.9 ns after the edge. The slicer's latch holds the decision until the next edge and the logic's
synchroniser takes it on a later clk125 edge, so this reading is still conservative. The ss
-40 C run then passes. No circuit change was made.
