# Aligner step decision at the slow corner

## What was seen

A flow run of the logic (`make flow`, stopped in detailed routing) had a worst setup slack of
−3.88 ns at the slow corner after global routing. The path ran inside one aligner from a falling
strobe/4 capture of the second half (o2, e2, o3 and e3) through the word's count, the vote, the
code's adder and the lock's bookkeeping to the rising-edge registers, which is half a strobe/4
period (2 ns).

`make aligner-timing` times the aligner alone. It synthesises `rtl/mulstro_aligner.sv` and its
step block with Yosys on the slow Liberty (1.08 V, 125 °C) and runs OpenSTA in OpenROAD with
strobe/4 at 4 ns, the deser4 input delays of `flow/mulstro_logic.sdc`, the flow's ±5% derating,
ideal clocks and the Liberty's wire-load model. Nothing is resized or buffered, so a net with a
large fanout is slower than it will be after the flow's repair. The target fails on negative
slack. On the previous RTL it read −3.96 ns, on the same path.

## Cause

Every step of the decision hung behind the last four samples: the count of the second half
added to the first half's count, the comparison with the word's size and the tie rule, the
code's incrementer, and the end stop, reversal, vote count and done flag of the lock. In the
aligner alone Yosys mapped it to 18 cell levels.

## Fix

The latency is unchanged. The code still steps on the rising edge after a word's last capture,
and the lock's sum is still added one edge after its vote. Only the work before that edge has
moved.

- o0 and e0 are taken as early samples for both edge kinds, already masked for the first word
  after a step, so the mask is not in the vote.
- The edge that takes a word's first half also registers the word's thresholds as thermometers:
  the samples of a word, or of a pair less the early count of the pair's first word, for the
  total and for each slicer's tie count.
- From the first half and those thresholds, the vote is worked out ahead for both edge kinds
  and each of the nine counts of the second half (zero to two per slicer). The step block
  (`rtl/mulstro_aligner_step.sv`) selects the vote with the second half's four bits and picks
  code + 1, code − 1 or the held code, each worked out ahead.
- The lock's reversal, last vote, vote count, sum and judged vote are registered one edge after
  the vote that changes them, and every reader takes them with that vote applied. The skip and
  done flags, which gate the next vote, are registered on time.

The step block carries a `keep_hierarchy` attribute. Flattened, Yosys folds the incrementer in
behind the select (−3.26 ns instead of −2.42 ns on an intermediate version). The block holds no
flops, so the constraints' `gen_dq*u_aligner.*` cell patterns lose nothing.

## Results

Slacks from `make aligner-timing` (slow Liberty, synthesised netlist, no extraction). The last
row but one comes from the same netlist after OpenROAD's `repair_design` and `repair_timing`
(Metal2 wire RC, no placement), run by hand.

| Path | Previous RTL | Present RTL |
|---|---|---|
| Worst setup, whole aligner (ns) | −3.96 | −0.90 |
| Worst setup from the falling edge (ns) | −3.96 | −0.90 |
| From the falling edge into the code register (ns) | −3.96 | −0.68 |
| Worst setup over a full period (ns) | −2.96 | −0.83 |
| Full period into the code register (ns) | −2.96 | −0.76 |
| Worst setup after repair (ns) | −3.04 | −0.69 |
| Worst hold (ns) | 0.39 | 0.39 |
| Cell area (µm²) | 12,174 | 17,361 |

The decision does not close yet. The worst path is now the thresholds of a lock's second word,
which the second half of its first word shifts within half a period (12 cell levels). The path
from the second half into the code register is 7 cell levels, and two of its nets (a step select
and the hold select, fanout 9 each) take 0.91 ns of its 2.45 ns with size-1 drivers. The full-
period paths run from the first half through the votes ahead into the step block.

Each aligner grew by 43%, about 41,500 µm² for the byte's eight, which the routing cost of the
flow (`flow-routing-cost.md`) will feel. The flow was not run on this RTL.

## Checks

The logic bench (`signoff sim signoff/mulstro.toml logic --corner tt`) printed the same 43 check
lines before and after, with the same one failure. That failure, "retrain on a line 6% slower"
at 1.5 codes from the bit centre, is on the previous RTL too.

A lockstep testbench in Icarus, run by hand and not kept, drove the previous and the present RTL
with the same random stimulus (seed 7, 1,500 trainings of 1 to 12 bursts, with 35,165 code steps,
989 edge-kind changes and 260 finished locks). The codes agreed at every edge, and every output
agreed whenever the strobe had stopped. One case was left out of it: a retrain burst of more
than 15 strobe/4 cycles that stops after a rising edge. The edge count saturates there, so the
previous RTL judges the last voted word a second time and the present RTL judges the half word.
Retrain bursts are 64 UI (8 cycles) long.
