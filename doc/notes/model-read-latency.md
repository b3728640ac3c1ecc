# Read latency of the logic above its budget

## What was seen

The read path's test bench (`benches/model/read_latency_tb.sv`, Icarus) times each word from the
change of the deser4 output that carries its last bit to the clk125 edge at which the dfi_rddata
register holds it. Over 64 phases of the data against clk250 and clk125 (125 ps apart, the
read path picking its own capture edges and slip), the time runs from 29.1 to 36.9 ns. The
budget gives the logic 24 ns (4 + 4 + 8 + 8).

## Cause

Where the word boundary falls on the boundary of the clk125 word, slip training takes slip 0,
which reads the whole word from the previous clk125 word, so that phase waits one more clk125
cycle. The realigning delay of an early output adds one clk250 cycle at some phases.

## Fix

None in the model, which takes the logic's part from the test bench. The read path was changed
instead (doc/notes/logic-read-latency.md): the bit-slip now moves the word boundary by 1 to 16
bits, and two registers that the architecture's latency table does not have were removed. The
logic's part is now 13.1 to 20.9 ns over the 64 phases.
