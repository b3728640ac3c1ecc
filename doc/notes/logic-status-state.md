# STATUS state field

## What was seen

STATUS[15:12] showed the low four bits of the sequencer's state. The sequencer has 23 states, so
states 16 to 22 (the reference search's burst and check, the retrain's set-up, burst and check,
the wait for a burst's end and the sampling-code set) read as 0 to 6, and every burst's wait read
as step 5. This was found by reading `rtl/mulstro_sequencer.sv` and `rtl/mulstro_regs.sv` while
the datasheet's register map was written.

## Fix

STATUS[15:11] holds the whole 5-bit state, in the free bit 11 and the four bits above it. The
logic bench (43 checks, `signoff sim signoff/mulstro.toml logic --corner tt`), lint and synthesis
passed with the change. No bench reads the field.
