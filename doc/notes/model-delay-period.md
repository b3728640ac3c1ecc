# Model delay table one strobe period long at ss

## What was seen

At ss the model's delay table rose 12.5 ps a code through the first two cells and through the
last cell, but 16.5 ps a code across the 230 codes between them, so the line's range came out at
4.1 ns. `python3 -m mulstro.delay` gives 3.1 ns at ss. Every figure of the model at ss that
depends on codes (lock spacing, settling, drift) was therefore wrong.

## Cause

The delay bench measures the line on a running 1 GHz strobe. At ss the line is longer than three
strobe periods at its top codes, and codes 247 to 255 came back paired with the input edge one
period earlier, 1 ns long. The model interpolates the coarse cells between its two short runs,
so the error spread over the whole table.

## Fix

`mulstro/model/blocks.py` (`unwrap`) makes each run continuous code by code and moves each later
run by whole strobe periods to continue the slope of the runs on either side. The ss table then
spans 3.12 ns, and a test checks the join with a run that is one period long. The pairing itself
belongs to the delay bench.
