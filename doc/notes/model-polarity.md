# Model eye on the complemented read data

## What was seen

When the lane's read data were inverted to the complement of the PRBS7 (seed 0x35), the lane's
read eye at ss barely moved (363.1 to 359.6 mV) while the model's eye for the same bits and tap
rose from 376.8 to 410.3 mV, so the height error went from 3.8 to 14.1%. The CI run on the
complement later read 367 mV (lane) against 409 mV (model), an error of 11.4%.

## Cause

Three faults in the model each favoured one polarity.

1. The model's eye skipped the first two and the last two bits of the burst, but the lane folds
   every bit. The complement begins with a single 0 right after the line has idled high, and no
   other zero of the burst sits as high, because the longest run of ones inside the complemented
   burst is six bits. The PRBS7 has its own run of seven ones inside the burst, so skipping its
   early bits cost 9 mV at ss against 29 mV for the complement.
2. The edge runs gave each edge 16 ns. The channel's skin and dielectric branches settle with a
   time constant of about 6 ns, so at ss the level 16 ns after the rise still lay 2.7 mV below
   where the fall had started. The waveform added the rising or falling response of every
   transition in its memory (32 UI), and each added about half that shortfall. That pulled the
   levels down by about 20 mV on a random burst and by 32 mV on the 1010 training pattern, and
   the reference search on the model's read picked taps three codes low.
3. The neighbours idled in the model until the DQ's first bit, while the lane's DRAM drives them
   from 1 ns before the read, ten bits ahead of the DQ's first bit.

The model's eye at ss (parameters from the model bench at ss before this change, and from the
lane's own block runs with 40 ns edges), measured by the lane's eye code for the lane's 128 read
bits:

| Model eye at ss (mV) | PRBS7, tap 33 | Complement, tap 33 | PRBS7, tap 36 | Complement, tap 36 |
|---|---|---|---|---|
| As it was (16 ns edges, bits 2 to 125) | 377.5 | 409.4 | 372.1 | 369.1 |
| Every bit folded | 368.2 | 380.5 | 372.1 | 369.1 |
| Every bit, 40 ns edges | 367.6 | 380.0 | 394.8 | 402.1 |
| Every bit, 40 ns edges, neighbours driven before the burst | 366.6 | 374.2 | 394.7 | 402.0 |

Tap 33 is 805.5 mV and tap 36 826.0 mV.

## Tails that do not cancel

With the edges settled, the rising and falling responses still differ for several nanoseconds
after the edge itself. At ss the rise is 5.6 mV nearer its end than the fall 2 ns after the edge
and 1.1 mV nearer at 8 ns. Summed over every transition in the memory, as a sum of rising and
falling responses does, that difference lifts the levels of a random burst by about 14 mV at ss
and those of a 1010 pattern by 37 mV at ss and 62 mV at ff.

The transistors do not show it. Against the lane's own read waveform at ss (complement, tap 36),
the model with the difference carried over the whole memory stood 13.0 mV high on the ones and
10.5 mV high on the zeros, and with the difference cut 1 ns after each edge 0.6 and 3.5 mV low.
A transistor run of a 96-bit 1010 pattern at ff (the model's pulse deck with the DQ source
replaced, by hand) averaged 896.0 mV over its last 20 ns, 11.8 mV above the middle of the settled
levels, where the whole difference put the model at 946.2 mV.

The model therefore carries the symmetric half of every transition's response, (R − F) / 2, over
the whole memory, and the half in which the rise and the fall differ, (R + F) / 2, only while
the line holds the level that the transition set. Each later edge takes it over as that edge
goes, and an edge counts as done one UI after its pad crossing. On the same 1010 run the model
then averages 899.9 mV.

| Model against transistors, ss at tap 36 and ff | Difference over the whole memory | Difference held until the next edge |
|---|---|---|
| Model eye, complement (lane 379.7 mV) | 402.0 | 384.5 |
| Model eye, PRBS7 (lane 376.8 mV) | 394.7 | 382.6 |
| 1010 pattern at ff, mean (transistors 896.0 mV) | 946.2 | 899.9 |

## Fix

- `mulstro/model/blocks.py` gives each DQ edge 40 ns, after which the rise and the fall end
  0.04 mV apart at ss. The block run fails when they end more than 0.5 mV apart.
- `mulstro/model/figures.py` (`model_eye`) folds every bit and takes the neighbours' bits from
  before the burst. The lane passes the ten bits that its DRAM drives ahead of the DQ's first bit.
- `mulstro/model/response.py` holds each transition's rise-fall difference until the next edge
  takes it over, as above.
- `mulstro/model/eye.py` enumerates the nearest eleven transitions with the same rule and sums
  every older transition's symmetric step bit by bit, back to where the responses have settled.
  Each step splits a shift between two bins, so that the rounding of about 80 small tail terms
  does not bias the levels. A transition nine bits or more back keeps its difference only behind
  a run of ten equal bits, which the statistical eye leaves out.

`tests/test_model.py` checks the levels against closed forms for a tail on both edges (both
signs) and on either edge alone, and the statistical eye against the waveform's extremes and
means. The statistical eye as it was fails all of them.

The lane bench takes `--read-data prbs` (or `MULSTRO_READ_DATA=prbs`) to read the PRBS7 itself,
and `make lane-polarity` runs the lane at ss on both polarities through `signoff sim` and prints
both errors.

## Results

`make lane-polarity` ran once, on the commit that added it, when the model still carried the
whole difference over the memory. Both lanes trained to taps 36 and 35 and delay code 40, read
128 bits with no error, and are the schematic with the drawn cells extracted:

| Read data | Lane eye (mV) | Model eye (mV) | Height error (%) | Width error (%) |
|---|---|---|---|---|
| Complement of the PRBS7 | 379.7 | 402.0 | 5.9 | 1.7 |
| PRBS7 | 376.8 | 394.7 | 4.8 | 0.8 |

The model as it now stands trains the lane to other codes at ss (taps 34 and 34, delay code 41,
from the lane's own training on the model run by hand on the lanes' parameters). The lanes'
transistor waveforms were measured again by the lane's eye code at tap 34, and the model's eye
was taken on the same bits and tap (`model_eye` by hand):

| Read data, ss, tap 34 | Lane eye (mV) | Model eye (mV) | Height error (%) | Width error (%) |
|---|---|---|---|---|
| Complement of the PRBS7 | 381.1 | 388.0 | 1.8 | 0.6 |
| PRBS7 | 372.5 | 380.4 | 2.1 | 0.1 |

At tt and ff the lane's training on the present model gives the codes of the CI run (taps 34
and 34, delay codes 41 and 91), so the CI run's lane eyes stand: 404.4 mV at tt against 412.2 mV
from the model (1.9%), and 431 mV at ff against 438.2 mV (1.7%). The CI run read 5.4 and 5.8%.

The model bench (`signoff sim signoff/mulstro.toml model`, schematic with the drawn cells
extracted), before this change and with it:

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| Own PRBS7 eye height (mV) | 396.3 | 388.0 | 377.2 | 367.3 | 413.8 | 407.0 |
| Timing margin at 1e-12 (UI) | 0.378 | 0.314 | 0.333 | 0.301 | 0.378 | 0.307 |
| The same without the supply term (UI) | | 0.382 | | 0.367 | | 0.375 |
| Reference codes | 34, 35 | 34, 34 | 35, 34 | 34, 34 | 35, 35 | 34, 34 |
| Drift error (steps) | 1.40 | 1.37 | 1.53 | 1.52 | 2.08 | 1.82 |
| Aligner settling (UI) | 5376 | 5408 | 4400 | 4560 | 6384 | 5584 |
| CPU time (s) | 203 | 215 | 199 | 192 | 305 | 208 |

The margin after this change includes the supply-induced jitter of 33.6 ps peak
(`doc/notes/model-supply-jitter.md`). The CPU times come from a machine shared with other runs.
While the model still carried the whole rise-fall difference over the memory, its bench failed
at ff: the 1010 training pattern stood 62 mV above the middle of the levels, and the drift run
found no falling edge within its window of codes.
