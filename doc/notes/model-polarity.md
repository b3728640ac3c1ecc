# Model eye on the complemented read data

## What was seen

When the lane's read data were inverted to the complement of the PRBS7 (seed 0x35), the lane's
read eye at ss barely moved (363.1 to 359.6 mV) while the model's eye for the same bits and tap
rose from 376.8 to 410.3 mV, so the height error went from 3.8 to 14.1%. The CI run on the
complement later read 367 mV (lane) against 409 mV (model), an error of 11.4%.

## Cause

Three faults in the model, each of which favoured one polarity, and a fourth in its statistical
eye.

1. The model's eye skipped the first two and the last two bits of the burst, but the lane folds
   every bit. The complement begins with a single 0 right after the line has idled high, and no
   other zero of the burst sits as high, because the longest run of ones inside the complemented
   burst is six bits. The PRBS7 has its own run of seven ones inside the burst, so skipping its
   early bits cost 9 mV at ss against 29 mV for the complement.
2. The edge runs gave each edge 16 ns. The channel's skin and dielectric branches settle with a
   time constant of about 6 ns, so at ss the level 16 ns after the rise still lay 2.7 mV below
   where the fall had started. The waveform adds the rising or falling response of every
   transition in its memory (32 UI), and each added about half that shortfall, which pulled the
   levels down by about 20 mV on a random burst and by 32 mV on the 1010 training pattern. The
   taps that the reference search picks on the model's read moved from 33 and 33 (CI run) to 36
   and 35 at ss once the edges settled.
3. The neighbours idled in the model until the DQ's first bit, while the lane's DRAM drives them
   from 1 ns before the read, ten bits ahead of the DQ's first bit.
4. The statistical eye summed the bits older than 8 UI as symmetric pulses, so it dropped the part
   of each transition that the rising and falling responses do not share (design review, R8).

The model's eye at ss (parameters from the model bench at ss on the commit before this change),
measured by the lane's eye code for the lane's 128 read bits:

| Model eye at ss (mV) | PRBS7, tap 33 | Complement, tap 33 | PRBS7, tap 36 | Complement, tap 36 |
|---|---|---|---|---|
| As it was (16 ns edges, bits 2 to 125) | 377.5 | 409.4 | 372.1 | 369.1 |
| Every bit folded | 368.2 | 380.5 | 372.1 | 369.1 |
| Every bit, 40 ns edges | 367.6 | 380.0 | 394.8 | 402.1 |
| Every bit, 40 ns edges, neighbours driven before the burst | 366.6 | 374.2 | 394.7 | 402.0 |

Tap 33 is 805.5 mV and tap 36 826.0 mV. The 40 ns rows use the edge responses from the lane's own
block runs at ss in this change.

## Fix

- `mulstro/model/blocks.py` gives each DQ edge 40 ns, after which the rise and the fall end
  0.04 mV apart at ss. The block run fails when they end more than 0.5 mV apart.
- `mulstro/model/figures.py` (`model_eye`) folds every bit and takes the neighbours' bits from
  before the burst. The lane passes the ten bits that its DRAM drives ahead of the DQ's first bit.
- `mulstro/model/eye.py` enumerates the nearest eleven transitions as before and sums every older
  transition with its own rising or falling response, bit by bit back to where the responses
  have settled. Each step splits a shift between two bins, so that the rounding of about 80 small
  tail terms does not bias the levels. `tests/test_model.py` checks the levels against closed
  forms for tails on both edges and on one edge, in both signs, and against the waveform's
  extremes. The statistical eye as it was fails all five of those tests, by 6 to 13 mV.

The lane bench takes `--read-data prbs` (or `MULSTRO_READ_DATA=prbs`) to read the PRBS7 itself,
and `make lane-polarity` runs the lane at ss on both polarities through `signoff sim` and prints
both errors.

## Results

Lane at ss, schematic with the drawn cells extracted, taps 36 and 35 and delay code 40 from the
training on the model (`make lane-polarity` on the commit that added it):

| Read data | Lane eye (mV) | Model eye (mV) | Height error (%) | Width error (%) |
|---|---|---|---|---|
| Complement of the PRBS7 | 379.7 | 402.0 | 5.9 | 1.7 |
| PRBS7 | | | | |

Model bench (`signoff sim signoff/mulstro.toml model`) before and after this change:

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| Own PRBS7 eye height (mV) | | | 377.2 | 367.2 | | |
| Timing margin at 1e-12 (UI) | | | 0.333 | 0.295 | | |
| Reference codes | | | 35, 34 | 35, 34 | | |
| Drift error (steps) | | | 1.53 | 2.11 | | |
| CPU time (s) | | | 199 | 225 | | |

The timing margin after this change includes the supply-induced jitter of 33.6 ps peak
(`SUPPLY_JITTER_S` in `mulstro/model/parameters.py`). The drift error rose because the 1010
training pattern now sits 32 mV higher against the trained taps at ss, which moves the
crossings of its rising and falling edges apart.
