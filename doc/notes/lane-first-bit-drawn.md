# Lane with the drawn line: first read bits lost at ss

The lane was run by hand at ss and ff with the extracted coarse cell and the two-half fine stage in place of their schematics (the lane bench with `SIGNOFF_NETLIST` set to the wrapped leaf cells with the two extracted ones). The ff run read 128 bits with no error, and its eye and the model's agreement were unchanged (426 mV, 0.90 UI, 2.6% and 0.56%). The ss run read 128 bits with 2 errors, at the first two bits of the burst, although its eye at the slicer input was 363 mV and 0.88 UI.

## Cause

The DRAM sends one toggling preamble cycle before the data, so the earliest strobe edge that can sample a bit is the preamble's rising edge, one strobe period before the first data edge. With the drawn line the strobe reaches the slicers 1.38 ns after the DQS pads at code 0 at ss (from the lane's block runs), because the line's delay at code 0 grew from 556 to 905 ps; with the schematic line that is about 1.03 ns. The trained sampling code was 45 (2.17 ns after the pads), where, by the model's timing, the preamble edge samples the third bit, so the first two bits have no edge. One lock spacing lower (code 18) the strobe still arrives about 1.7 ns after the pads, and the next eye centre below that lies under code 0, so no code at ss leaves the first bit an edge.

## Fix

None yet. The line's delay at code 0 must come down by about 0.35 ns at ss before the drawn cells can go back into the slice, for example with a faster fine stage or a coarse cell with less wiring. The slice keeps its schematic cells until then.
