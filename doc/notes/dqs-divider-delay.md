# Strobe divider: clock to output too long for the slow corner

## Cause

In the first cut the flop controls were driven straight from clk, the slave node carried a full-size NOR as well as the output inverter, and the master NAND had 1 µm pull-ups. The transmission gates of both flops then loaded the gate's output, and the slave node charged through two 1 µm PMOS in series. In the burst testbench at tt, clk500 rose 143 ps and fell 190 ps after gated, which leaves no room below the 250 ps that deser4 allows at ss (105 C, 1.14 V).

## Fix

clk is buffered by two local inverters, so the divider loads gated with one 2/4 µm inverter and the slave's PMOS pass device opens on the first buffered edge. The slave keeper NOR is cut to 0.3/1.2 µm, so the slave node mostly drives the output inverter, and the master NAND pull-ups are 3 µm behind 1/2 µm transmission gates. The same testbench now gives 143 ps (rise) and 141 ps (fall) at tt, 201 ps and 198 ps at ss and 104 ps and 103 ps at ff, with clk250 within 2 ps of clk500.
