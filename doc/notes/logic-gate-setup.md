# Logic bench: gate setup time

## What was seen

The logic bench let the strobe gate pass a rising strobe edge that came 20 ps after the gate
enable. The lane's gate run, with copies of the DQS gate driving the first cell of a delay chain
and enables stepped on a 10 ps grid, showed that the transistor gate needs a lead of 60 ps at ff,
90 ps at tt and 140 ps at ss to pass a first pulse at least 90% as wide as the later ones. With
less lead it passes a narrowed first pulse, up to about 115 ps late at tt, and below about 55 ps
at tt it passes none.

## Cause

The enable reaches the output NAND only through the gate's latch (a clocked inverter and an
inverter), which takes about 100 ps at tt. The bench's 20 ps was an assumed figure.

## Fix

The logic bench now takes 140 ps, the slow corner's figure. The lane's gate training takes the
setup time of its own corner from the gate run, so the search there passes or fails a delay as
the transistor gate would. On the lane's strobe phase the trained gate opens 462 to 542 ps before
the first strobe edge at tt, ss and ff, well clear of either figure.
