# Serializer: late first bits with every stage on its true clock

## Cause

The first version of the tree had the 8:4 stage on the inverted clk250 and the 4:2 and 2:1 stages on their true clocks, so every stage showed its first input while its clock was high. That input changes at the same clock edge at which the stage starts to show it, because the slower stage's edges coincide with the faster stage's rising edges. The first bit of each pair therefore reached q only after the clock-to-output delay of the 8:4 stage plus the data delay of both later stages. At the typical corner, bit d4 arrived up to 250 ps into its 500 ps bit, and the PRBS7 check counted 1 error in 152 bits. Three more low bits were sampled between 0.30 V and 0.54 V at the bit centre.

## Fix

The 4:2 and 2:1 stages have their clock ports swapped (clk on the complement, clkb on the true clock). Each of them now shows its first input in the second half of that input's bit and latches the second input at its own clock's rising edge, so the output edges follow clk1g alone. The 8:4 stage was moved to the true clk250, so the word is read between 1 ns and 2 ns after its launching edge instead of being latched 150 ps before it changes. The same check then gave 0 errors in 152 bits at tt, ss and ff. The remaining constraint is hold inside the tree, which needs the driving stage's clock-to-output to exceed the receiving stage's clock inverter delay. The margin is 41 ps (4:2) and 51 ps (2:1) at tt, and 31 ps and 37 ps at ff.
