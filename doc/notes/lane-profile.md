# Lane: profile of the transistor deck

## What was seen

The first lane's deck at tt (156 ns, write burst of 136 bits and read burst of 144 bits) was run to its end with ngspice 45's `rusage all`, on this machine with six other simulations running beside it. It took 2,591 s of one core:

| Item | Figure |
|---|---|
| PSP transistors | 2,568 |
| Circuit equations | 16,756 |
| Time points (accepted, rejected) | 15,425 (13,883, 1,542) |
| Newton iterations | 58,295, 3.8 a time point |
| Matrix load (device evaluation) | 2,187 s, 84%, 37.5 ms an iteration |
| Factor and solve (KLU) | 195 s, 8% |
| Truncation error control | 85 s, 3% |

The transistors sit in the receiver (1,818: the delay-line pair 828, the two reference selectors 552, the two deser4 304, the divider, phases and slicers), the DQ driver (226), the two serializers (292) and the two DQS terminations (232). Every device is evaluated at every iteration whether it switches or not, so the static code selectors and terminations cost as much an iteration as the data path.

## Cause

The cost is device evaluations times iterations. The time step is set by the 1 GHz clocks and the 50 to 60 ps edges, so the number of time points follows the simulated time, and solver options change the load time little.

## Fix

The deck was shortened to what the rows need: 128 write bits and 128 read bits (16 words each way), a 4 ns turn-around instead of 6 ns and a 4 ns tail, 142 ns in all (9% less). The block runs that pick the lane's codes were the other half of the bench's cost (about 23 minutes at tt on the loaded machine, most of it the delay sweep of 58 codes in four sessions) and move to one ngspice session per block. The deck itself stays above the 15-minute aim, because no transistor of the data path is removed; see the README for the CPU time of each bench in the CI run.

## Second cut: write and read as two decks

The first cut left the deck at about 36 CPU minutes a corner in CI, because every transistor of
the receiver (1,818 of the 2,568) was evaluated at every iteration of the write burst too, where
it only loads the pad. The lane now runs two decks side by side. The write deck holds the
clocks, the write serializer, the driver, the channel and the DRAM, with the idle receiver's pad
load (wire and both slicers' inputs, 25.8 fF at tt from an AC run) as a kit capacitor. The read
deck holds the whole slice and starts its preamble 4 ns after the clocks, since it no longer
waits for a write. At tt, run by hand through `signoff sim` with three model runs beside it on
this machine:

| Deck | Simulated | Time points | Iterations | Device load | CPU |
|---|---|---|---|---|---|
| Write | 73 ns | 5,794 | 20,702 | 135 s, 6.5 ms an iteration | 166 s |
| Read (16 UI lead) | 80 ns | 8,427 | 34,706 | 1,133 s, 32.6 ms an iteration | 1,339 s |

The read deck still costs more than the 15 minutes that the budget allows, because nothing of
the read path can leave it: the two reference selectors, the delay-line pair and the DQS pair's
termination are static during the burst but are evaluated at every iteration. The lead before
the read was then cut from 16 UI to 8 UI. The CPU time of each deck in the CI run is in the
README.

## A cut that was not kept

The model's block runs step the delay line through codes 0 to 16 and 246 to 255. Stepping only
the first cell (codes 0 to 8) cut the sweep from 164 to 126 CPU s at tt, but it moved the
model's delay table by up to 3 ps at code 16, where the drift row keeps an edge, and the
model's drift error at tt went from 1.05 to 1.30 steps (model bench run by hand at tt, ss and
ff). The second cell stays in the sweep.

## Third cut: sources without breakpoints

Every corner of a PWL or PULSE source is a breakpoint, and ngspice cuts its step at each one and
grows it again over the next few points. The read deck had about 1,450 of them (words, windows,
the DRAM's patterns and the three bench clocks). The bench's steps are now sums of tanh edges
with the same 50% times and 10 to 90% times, the clocks are tanh of a sine, and the DRAM pin's
driver and termination are conductances scaled by their windows. The same read deck at tt with
fixed codes (pull-up 32, pull-down 28, taps 34 and 33, delay 57, gate slots 7 to 140), run by
hand beside five other simulations:

| Read deck | Time points (rejected) | Iterations | CPU | Read errors | Eye |
|---|---|---|---|---|---|
| PWL and PULSE sources | 8,179 (1,111) | 34,856 | 1,369 s | 0 of 128 | 404.5 mV, 0.894 UI |
| Sources without breakpoints | 5,752 (936) | 27,396 | 1,084 s | 0 of 128 | 399.8 mV, 0.896 UI |

The step is now mostly held by the 20 ps maximum that the `tran` line sets. A longer maximum was
tried on the delay sweep's first run at tt (100 ps): it halved the time points and cut the CPU
time by 27%, but it moved the measured delays by 17 to 49 ps, so the maximum stays at 20 ps in
every deck.

## Block runs

The block runs at tt took 354 CPU s in the model bench (delay sweep 149, strobe bench 61,
responses 30, slicer 26, ZQ 18, deser4 14, reference 5, the model and its training 50). Two
cuts were kept. The delay sweep's two short runs (codes 0 to 16 and 246 to 255) hold each code
for the part of the line that it moves and fill the line for a time that grows with the first
code, instead of the holds that the whole line's sweep needs. By hand at tt, ss and ff this cut
the sweep from 132 to 107, 131 to 95 and 149 to 111 CPU s, and every delay moved by 0.26 ps or
less. The
model's aligner counts each word's early samples in plain Python instead of NumPy arrays, which
took its training at tt from 52 to 25 CPU s with exactly the same figures (with draws taken
512 captures ahead instead of 4,096, since a training used about 600).
