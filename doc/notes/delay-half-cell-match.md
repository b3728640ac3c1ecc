# Delay half cell: coarse steps alternate at ff

The coarse LSB (c3) switches a half cell, one forward and one return NAND pair, while c7..c4 move the turn point along double cells. The half cell's forward output loads only its own return gate and a dummy gate load (1.0/0.9 µm), which stands in for the inputs of a next cell. The sweeps show the two kinds of step differing by about 3.5 ps at tt (68 and 64.5 ps), 2 to 7 ps at ss and 7 ps at ff (about 49 and 43 ps), so the coarse steps alternate. At ff the fine range is then 0.835 of the longer step and 0.98 of the shorter, outside the window of 0.85 to 0.95, and the boundary step from 15 to 16 is only 0.9 ps. In the sweep of all 256 codes at tt six boundaries where c3 falls and c4..c7 step up are slightly negative (47 to 48, 95 to 96, 127 to 128, 159 to 160, 191 to 192 and 239 to 240, from -0.1 to -2.0 ps), so the delay is not monotonic at tt.

This is not fixed yet. The dummy load is too heavy at ff, and about 0.8/0.7 µm should balance the steps at all three corners (0.6/0.5 µm gave the opposite sign at tt). The glitch testbench and the three sweeps must be run again after the change.

The MOS capacitor dummy (0.8/0.7 µm was tried as well) could not match at all corners: with it the half step was about 5 ps short of half a double cell at ss and right at ff, because a gate whose output does not switch draws no Miller charge and the chain's wire loads follow the cap corner. The dummy is now a turning coarse cell on h, the load that a double cell's forward output sees from the next cell, with 0.15 fF of wire. On a short line the half step then lies within 2 ps of half a double cell at tt, ss and ff.
