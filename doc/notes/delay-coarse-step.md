# Delay coarse cell: step longer than the budget

The coarse step is one forward inverter plus one return tri-state inverter. At tt it came out at about 110 ps, against about 55 ps implied by the budget (80 ps at ss, 38 ps at ff). The return tri-state inverter alone takes about 80 ps in the first sizing, because its two-transistor stacks drive the next cell's return gate together with the drains of both tri-state inverters on the same node.

This is not fixed yet. The turn-around inverter was made small so that it adds little drain load, which helped only a few percent, and that inverter now has to grow again (see the note on the lost strobe pulse). The next candidates are the enable transistors moved to the rail side and widened, so that the output node sees one drain for each tri-state inverter, or a return stage without a stack in the pass path. With the longer step the range is far above the 600 ps limit (2.5 ns at ff, 5.0 ns at ss), but the fine step at ss comes close to the 25 ps limit. The energy of the line was not measured.

The redesign shortened it but did not reach the budget. The line is now a chain of NAND2 gates of one size (0.4 µm NMOS pair, 0.35 µm PMOS, two fingers each), and one coarse step is one NAND pair forward and one back. A static select PMOS is minimum size and a tied-high input has none, so each node carries little more than the next gate. The sweeps with wire loads give a mean coarse step of about 65 ps at tt, 98 ps at ss and 46 ps at ff, still about 20% above the budget at tt and ss. Smaller NANDs were faster in the first trials (0.4/0.3 µm gave 57 ps at tt without wire loads), but the 0.35 µm PMOS was kept because it holds the rise and fall delays together over the whole line.
