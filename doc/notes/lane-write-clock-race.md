# Lane: the first write word lost when the write deck ran alone

## What was seen

The first run of the write burst as a deck of its own, at tt, wrote 7 errors in 128 bits, all in the first word (bits 0 to 5 and 7 came out as ones). The serializer's output already held the idle ones there, so the loss was ahead of the driver.

## Cause

The bench raised the write-clock enable at 4.2 ns through 50 Ω with a 10 ps edge, exactly on a rising edge of clk250, clk500 and clk1g. Whether the clock gates pass that first edge then depends on the integrator's steps, and in the combined deck it had happened to pass. With the receiver no longer in the deck the steps differ, the first gated edge was lost, and the first word was never loaded.

## Fix

The bench now switches the write clocks 0.45 ns before a clk250 edge, while all three clocks are low, as the logic's enable flop would on the falling edge, and switches them off at the same phase one word after the burst. The write deck then wrote 128 bits with no error at tt (394.6 mV, 0.77 UI at the DRAM pad, `write_deck` run by hand on the wrapped cells).
