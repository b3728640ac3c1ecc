# Delay coarse cell: lost strobe pulse when the turn-around moves back

Each coarse cell passes its select through a delay chain and opens its two tri-state inverters with an AND and a NOR of the select and the delayed select. Between the two enables the return node floats and keeps its level (the hold), about 250 ps at tt, 350 ps at ss and 180 ps at ff. An edge that reaches the cell during the hold leaves the cell when the hold ends, so the pulse that follows it is shortened.

On the glitch testbench at tt, the steps that move the turn-around back lost one whole output pulse (18 edges out for 20 in): 0x08 to 0x07 at 6 of 8 phases and 0x80 to 0x7F at 7 of 8 phases. In the 0x08 to 0x07 case at phase 0, which was probed, the turn-around tri-state inverter of cell 0 (0.4/0.2 um) restarts after the hold with a shortened pulse of about 200 ps at its own output, and it is too weak to drive the return node through a full swing in that time. The pulse dies as a runt on that node, and the fine stage never sees it. The 0x80 to 0x7F case has the same signature and was not probed. The steps from 0x07 to 0x08 and from 0x7F to 0x80 kept every edge, with the narrowest output pulse at 335 ps and 350 ps.

The fix is a turn-around inverter as strong as the return inverter, so that a pulse shortened by the hold still reaches full swing. It is not applied yet, and the glitch testbench must be run again after it. A hold that cannot shorten a pulse at all needs the select to be taken up at a fixed phase of the cell's own signal, which the present cell does not do.

The redesign fixed it. The tri-state cells and their hold are gone, and the turn-around is made of NAND gates whose selects always overlap while they move (see delay-line.md). The glitch testbench now counts every edge at 20%, 50% and 80% of VDD for the steps 0x07/0x08, 0x0F/0x10, 0x7F/0x80 and 0x30/0x31 in both directions.
