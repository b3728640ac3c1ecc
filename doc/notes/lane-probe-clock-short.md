# Lane: strobe probe's divider outputs tied to the bench clocks

## What was seen

With the bench clocks entering through the slice's clock buffers, the strobe probe measured a gate serializer latency of 0.30 ns at tt instead of about 1.6 ns, and the buffered clk250 rose 0.1 to 0.4 ns after the bench edge from one cycle to the next.

## Cause

The probe deck connected the strobe path's strobe/2 and strobe/4 outputs, and the deser4 clock inputs, to the nodes `clk500` and `clk250`, which are also the bench clocks of the gate serializer. The divider and the clock buffer fought over those nodes. The first lane's probe had the same short against the 50 ohm bench sources, so its gate timing came from a serializer clocked by a mixture of the two.

## Fix

The probe names the divider outputs `div500` and `div250`. The lane deck never had the short, because the receiver keeps its divider outputs inside its own subcircuit.
