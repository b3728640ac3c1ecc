# Timing repair on paths that cannot close

## What was seen

With the stock settings, the flow's repair after the clock tree and again after global routing
worked on the aligners' loop (gen_dq[3].u_aligner.sum_q and its like, −2.46 ns at slow after
the tree, −3.29 ns in global routing) for minutes without moving the worst slack. In the first
run of the reduced logic (commit 88856ba, 41,111 cells after synthesis, 2 threads) the clock
tree step took 4.4 minutes of wall time and 5.6 CPU minutes, 3 of them in repair, and global
routing's repair was still on the aligners after 10 minutes, when the run was stopped.

## Cause

These paths are the aligner's step decision (design review R6), which no sizing or buffering
can bring from about 7 ns to 4 ns. TNS_END_PERCENT=5 limits the endpoints, not the time spent
on the worst of them.

## Fix

The repair after the tree runs from `flow/post_cts.tcl` with at most MULSTRO_REPAIR_PASSES
passes (1), and global routing skips its incremental repair (SKIP_INCREMENTAL_REPAIR=1). Hold
repair still runs in full after the tree. Both settings should be revisited once the RTL paths
close.
