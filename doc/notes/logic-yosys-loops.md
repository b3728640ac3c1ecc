# Logic loops after proc

## What was seen

`yosys -p "read_slang rtl/*.sv; proc; check"` reported logic loops through the sequencer's
`pass`, `low`, `high`, `all_settled`, `move` and `lag`.

## Cause

Each was declared inside a case branch of the next-state block, so the front end made it a
variable of the whole block with no value on the other branches, which proc closes into a loop.

## Fix

They are declared at the top of the block with a default. The read path's and aligner's blocks do
the same. The check after proc now prints no loop.
