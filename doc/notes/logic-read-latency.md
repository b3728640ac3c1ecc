# Read latency of the RTL read path

## What was seen

The read path's latency bench (`benches/model/read_latency_tb.sv`, Icarus, RTL) times each word
from the change of the deser4 output that carries its last bit to the clk125 edge at which the
dfi_rddata register holds it, over 64 phases of the data 125 ps apart. It gave 29.1 to 36.9 ns,
against 24 ns for the logic in the architecture's latency budget (clk250 capture 4, RTL 1:8 4,
8:16 8, dfi_rddata register 8). With about 8.6 ns from the pad to the deser4 word, the read
latency came to about 45 ns against the specification's 40 ns.

## Cause

The path spent three cycles beyond the budget.

| Stage | Cost | Needed |
|---|---|---|
| group_q, a second clk250 register after the realigned group | 4 ns | no, the capture and realign flops already form the group |
| delay_q0, a clk125 register after the slip for a DQ with no word delay | 8 ns | no, the dfi_rddata register follows |
| slip 0, the whole word read from word_prev_q | 8 ns at half the phases | no, the same bits are in word_q one cycle earlier |

The bit-slip ran from 0 to 15 bits over the previous and current clk125 word. A word that starts
on the clk125 word boundary fills word_q, but slip 0 took it from word_prev_q one cycle later.

## Fix

The 8:16 register (word_q) takes the realigned group straight from the capture and realign flops,
with group_q as the group before it. The bit-slip runs from 1 to 16 bits, so a word that fills
word_q is read from it. The slip register keeps four bits and holds slip 16 as 0. A DQ with no
word delay passes the slipped word to the dfi_rddata register, and the delayed words keep one to
three clk125 registers. A DQ's latency found by slip training is now the read cycle minus two.

The raw word, which the PRBS checkers of the reference search take, now leads the DQ's dfi word by
one or two clk125 cycles instead of two or three. The read control therefore marks a raw word as
inside the burst from the request history one and five words under the byte's latency (it was one
and six), which covers DQ latencies up to three words under the byte's.

The capture edges, the realigning delays and the slip training are otherwise unchanged. The same
bench now gives 13.1 to 20.9 ns, 16 ns less at every phase and 3.1 ns under the budget's 24 ns.
With the same 8.6 ns in front of it the read latency is about 29.5 ns. That sum is an estimate and
was not taken from a model bench run.
