# Size of the byte's logic in the flow

## What was seen

The two trial flows placed about 40,000 instances from 4,468 flops and spent far beyond the
60 CPU minutes that the architecture gives the flow. Synthesis of the logic as it stood (commit
cff434a) in the flow's own script with ABC_AREA=1 gave 51,003 cells, 9,851 of them sg13g2_buf_1,
with 4,475 flops and 618,524 µm² of cells.

Yosys, with each module mapped to the kit's typical Liberty on its own, put most of the logic in
the per-DQ blocks and the byte's training arithmetic:

| Module | Cells each | Copies | Cells |
|---|---|---|---|
| mulstro_sequencer | 9,739 | 1 | 9,739 |
| mulstro_read_path | 986 | 8 | 7,888 |
| mulstro_aligner | 685 | 8 | 5,480 |
| vref_search | 311 | 16 | 4,976 |
| mulstro_prbs_check, 16 and 8 bits | 172 and about 90 | 8 and 16 | about 2,800 |

## Cause

The sequencer computed every per-DQ step (lock results, prediction, moves, centre, retrain) for
all eight DQ in the same cycle, with an array-wide multiplexer for every assignment, and each of
the sixteen reference searches kept its own 13-bit time-out, dwell and settle counters.

## Fix

The sequencer walks its per-DQ arithmetic one DQ a cycle through one datapath, with one write
port into each per-DQ register and one rounding and one centre for every step. It keeps the
first lock in edge A and the swapped locks only as their distance from the kept edges, takes the
byte's latency and word delays on two walks, and registers the walked DQ's aligner results a
cycle ahead. The sixteen reference searches share one set of counters, and their checkers report
only whether a word had an error. The aligners stay on their own strobe/4.

| Step | Sequencer cells | Whole logic, cells (Yosys) | Flow's synthesis: cells, flops, area without buffers |
|---|---|---|---|
| As it stood (cff434a) | 9,739 | 33,640 | 51,003, 4,475, not taken |
| Walked sequencer, shared search counters (88856ba) | 5,567 | | 41,111, 3,887, 435,059 µm² |
| One write port a register, shared rounding and centre | 3,540 | 24,428 | |
| Merged with the aligner on both strobe/4 edges and the reset synchronisers, latency walk (eebdf8c) | | | 37,931, 4,061, 421,442 µm² |
| The walked DQ's registers and aligner results copied a cycle ahead (latest commit) | | | 38,022, 4,120, 426,322 µm² |

Flow runs of this size still spent 25 to 38 CPU minutes up to global routing and more than an
hour in detailed routing (see flow-routing-cost.md). The copies a cycle ahead take the
sequencer's walk off the slow corner's failing paths: at placement (ideal clocks) the worst
clk125 setup slack is +0.22 ns, where the routed-estimate run of the commit before read −0.68 ns
on the walk (edge_b and edge_a writes from dq_q). The read paths (1,461 flops) and aligners
(920 flops) now hold most of the logic; their bit-slip search and capture-edge counts could be
shared across the eight DQ in time as well, but that has not been done.
