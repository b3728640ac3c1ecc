# Mulstro DQ slice

Mulstro is one DQ data slice of a DDR-style DRAM interface at 2 Gb/s per pin in IHP SG13G2
1.2 V CMOS, for 1.2 V ±5% and −40 to 105 °C. Its driver is a segmented pseudo-open-drain
pull-down whose PMOS pull-up legs also serve as the on-die termination, so one calibrated leg
type sets 60 Ω whether the slice drives or terminates. Its receiver compares DQ with one rppd
reference ladder that has its own 6-bit tap for each of the two half-rate StrongARM slicers, so
reference-voltage training cancels each slicer's own offset without a separate offset DAC. The
strobe reaches the slicers through a differential DQS receiver, a gate opened by a
register-timed enable, a per-bit delay line of 32 coarse cells and a 3-bit fine stage, and a
restoring buffer that makes both strobe phases. SystemVerilog logic calibrates, trains and
frames a byte of eight DQ, and a Python model of the lane closes the training loops.

## Block diagram

```
 write  dfi_wrdata[16] -> logic 16:8 -> word_buffer -> 8:1 latch-mux tree -> predriver -> 6 pd_leg (40 ohm) ---+
        bench clocks -> clock_buffer -> clock_gate (stops while reading)  4 pu_leg (60 ohm) --+-- DQ pad == channel == DRAM model
 read   DQ pad -> slicer_even (vref tap A) -> deser4 -> logic 1:8, 8:16 -> dfi_rddata[16]
              -> slicer_odd  (vref tap B) -> deser4 -^
        DQS_t/DQS_c pads (4 pu_leg each) -> dqs_rx -> dqs_gate -> strobe_distribution -> delay_line -> strobe_phases -> strobe, strobe_b
        gate enable -> strobe_distribution -> second chain of the delay-line pair -> reset_buffer -> divider -> clk500, clk250 -> strobe4
        ZQ pad (240 ohm) -> pu/pd replica legs -> zq_comparator (slicer, divider, swap) -> zq_cal
```

## Results

The figures below come from the CI run named under Sign-off (`.ci/run` on a clean clone with an
empty HOME, 2026-12-22), read from each bench's output in `build/signoff/mulstro/spec/`. Limits
are the specification's. Every bench of the slice simulates the two drawn delay cells as
extracted from their layout (coarse cell and fine stage, capacitance only); every other cell is
its schematic, so "schematic" below means the schematics with the drawn cells extracted.

| Figure | tt | ss | ff | Limit | Source, bench |
|---|---|---|---|---|---|
| PRBS7 write burst, bits compared / errors | 128 / 0 | 128 / 0 | 128 / 0 | ≥127 / 0 | schematic, `lane` |
| PRBS7 read burst (complemented), bits compared / errors | 128 / 0 | 128 / 0 | 128 / 0 | ≥127 / 0 | schematic, `lane` |
| Bit rate (Gb/s) | 2.000 | 2.000 | 2.000 | ≥2 | schematic, `lane` |
| Read eye at the slicer input, height (mV) | 404 | 381 | 431 | ≥180 at ss | schematic, `lane` |
| Read eye at the slicer input, width (UI) | 0.90 | 0.90 | 0.90 | ≥0.55 at ss | schematic, `lane` |
| Write eye at the DRAM pad, height (mV) / width (UI) | 379 / 0.76 | 340 / 0.70 | 416 / 0.80 | | schematic, `lane` |
| Model's read eye for the same bits and tap, height (mV) / width (UI) | 412 / 0.91 | 388 / 0.90 | 438 / 0.91 | | model, `lane` |
| Model against lane, eye height / width error (%) | 2.0 / 1.0 | 1.9 / 0.6 | 1.8 / 1.1 | ≤20 / ≤20 | model and schematic, `lane` |
| Strobe delay from the pads to the slicer clock at the trained code (ns) | 1.19 | 1.69 | 1.19 | under about 2.17 for the first bit | schematic, `lane` |
| Read energy, DQ path and one eighth of the DQS pair (pJ/bit) | 5.56 | 5.00 | 6.15 | ≤6 at tt (stretch) | schematic, `lane` |
| Read energy, single lane with the DQS pair whole (pJ/bit) | 12.14 | 10.91 | 13.42 | | schematic, `lane` |
| ZQ codes, pull-up / pull-down | 32 / 28 | 66 / 64 | 8 / 10 | | schematic and RTL, `zq` |
| Pull-down, pull-up = termination after calibration (Ω, V/I at a pad voltage of VDDQ/2) | 39.93, 60.08 | 39.92, 59.96 | 39.99, 60.69 | 36–44, 54–66 | schematic and RTL, `zq` |
| Pull-down / termination over 8 mismatch samples at tt (Ω, V/I at a pad voltage of VDDQ/2) | 39.24–40.35 / 59.11–60.56 | | | 36–44 / 54–66 | schematic and RTL, `zq` |
| Termination at ss and −40 °C (Ω, V/I at a pad voltage of VDDQ/2) | | 60.34 | | 54–66 | schematic and RTL, `zq` |
| Largest reference step (mV) | 7.19 | 6.83 | 7.55 | ≤8 | schematic, `vref` |
| Receiver offset after reference training, worst of 16 samples (mV) | 5.90 | | | ≤12 | schematic and RTL, `vref` |
| Delay range, code 0 to 255 (ps) | | 3348 | 1676 | ≥600 | extracted line, `delay` |
| Largest delay step over 8 mismatch samples, mean of the rising and falling edge (ps) | | 18.6–26.8, not met (stepped by hand: 22.9 for the 26.8) | 9.3–16.4 | ≤25 | extracted line, `delay` |
| Largest delay step, rising / falling edge alone, without mismatch and worst of 8 samples (ps) | | 26.4 / 19.4 and 39.1 / 28.8, not met | 10.7 / 13.1 and 15.4 / 17.4 | ≤25 | extracted line, `delay` |
| Read latency, pad to 16-bit word (ns) | 29.59 | 29.79 | 29.49 | ≤40 | schematic delays and RTL cycles, `model` |
| Aligner settling, worst start code (UI) | 5640 | 4664 | 6312 | ≤8192 | model, `model` |
| Sampling code from the bit centre, worst start code and skew (steps) | 0.66 | 0.64 | 0.44 | ≤1 (design review, P1) | model, `model` |
| Error after a 3-step drift and one 64-UI preamble, worst of 448 bursts (steps) | 1.00 | 1.00 | 1.31 | ≤1, not met at ff | model, `model` |
| Bursts over one step, of 448 | 0 | 0 | 5 | | model, `model` |
| Sampling code from the bit centre after a 6% change of code size over ten retrains, worst from the second (steps) | 1.22 | 1.00 | 0.97 | ≤1 (design review, Q1) | model, `model` |
| Timing margin at an estimated 1e-12 (UI) | 0.284 | 0.301 | 0.307 | ≥0.25 (stretch) | model, `model` |
| Logic bench: failures / checks / missing ZQ flagged / unknown outputs after reset | 0 / 44 / 1 / 0, and 1 listed miss | | | 0 / ≥8 / 1 / 0 | RTL around the model, `logic` |

The pull-down's impedance rises with the pad voltage, and at 0.8 VDDQ it is above 44 Ω (48.8,
47.6 and 48.8 Ω at tt, ss and ff, with the termination at 56.2, 56.9 and 55.8 Ω, from the `zq`
bench's driver deck with the pad at 0.8 VDDQ at the codes above, schematic, run by hand).

The delay step row is open at ss. The bench `delay` composes every code's delay from one
transient a sample (`doc/notes/delay-composed-accuracy.md`), and its step, like every delay step
figure in this README, is the change of the mean of each code's rising and falling delay. The
two edges clock different slicers (the even slicer on the rising strobe edge, the odd slicer on
the falling one), so each edge's own step is what a slicer sees. On the rising edge alone the
line misses 25 ps at ss even without mismatch. It steps 26.4 ps at every boundary where code
bit 3 switches the half cell in (7 to 8, 23 to 24 and so on), where the falling edge steps
−7.6 ps, because the fine stage's seven steps add 80.0 ps to the rising edge and 104.4 ps to the
falling one while the half cell adds 106.4 and 96.8 ps. Over the 8 mismatch samples the rising
edge steps up to 39.1 ps and the falling edge up to 28.8 ps at ss, and either edge can step back
(down to −17.4 ps). At ff each edge steps at most 13.1 ps without mismatch and 17.4 ps over the
samples. These per-edge figures come from the `delay` bench's listing of each code's rising and
falling delay in the CI run.

On the means, one ss sample of eight reads 26.76 ps at 31 to 32, and on the nominal
ss line the bench reads that boundary 3.2 ps above a stepped sweep of the same line and 15 to 16
2.7 ps below it, because a turning cell's own segments exist only at its coarse code and one
transient cannot hold every coarse code. Stepped sweeps by hand of the samples that the bench
flags read 22.86 ps for sample 6 at 31 to 32 and 24.12 ps for sample 8 at 47 to 48 (24.93 ps
composed). Every mean boundary step is positive in every sample but ss sample 3, which reads
−1.99 ps composed and −0.54 ps stepped at 127 to 128. `make delay-compare` prints the composed
bench beside a stepped sweep of codes 0 to 16 and 240 to 255.

The strobe path's delay from the DQS pads to the slicer clock, by block, with both drawn cells
extracted (`benches/strobe/strobe.py --codes 0 8 --extracted delay_coarse delay_fine` at each
corner, run by hand on the commit of the CI run named under Sign-off):

| Strobe path at code 0 (ps) | tt | ss | ff | Budget at ss |
|---|---|---|---|---|
| DQS receiver | 152 | 196 | 122 | 190 |
| Gate | 77 | 106 | 57 | 100 |
| Distribution to the byte's eight lines | 78 | 111 | 59 | 100 |
| Coarse cell 0 and the half cell, turning | 179 | 254 | 127 | 230 |
| Fine stage | 153 | 229 | 106 | 230 |
| Restoring buffer and phase stages | 169 | 244 | 118 | 260 |
| Pads to slicer clock, code 0 | 809 | 1141 | 589 | 1110 |
| Pads to slicer clock, code 8 | 885 | 1249 | 643 | under 1420 |

The delay at code 8 is what the first read bit depends on: training keeps the sampling delay
within 0.75 ns above it, and the four-cycle preamble's earliest edge reaches the first bit's
centre up to about 2.17 ns after the pads.

The lane's codes, as the training on the model left them, were: delay 41, 41 and 91; reference
taps 34 and 34 at every corner; ZQ pull-up and pull-down 32 and 28, 66 and 64, 8 and 10; gate
slots 9 to 144 at every corner (tt, ss and ff in that order). The model's figures come from
block runs at the same corner, on the schematics with the drawn cells extracted. With the
model's eye folding every bit and its 40 ns edge runs, its error against the lane on the
complemented read data is 1.8 to 2.0% in height at every corner, where it was 5.4 to 11.4%
(design review, R8). `make lane-polarity` ran the lane at ss on both polarities of the same data
by hand, on the model before its last change of the tail rule: 5.9% on the complement and 4.8%
on the PRBS7 (`build/polarity`), and the same waveforms measured again with the final model's
tap gave 1.8% and 2.1% (`doc/notes/model-polarity.md`).

Every figure comes from ngspice 45 with the kit's models, from the model, or from RTL
simulation, as the last column says. The transistor figures use the xschem leaf cells with the
kit's junction areas and estimated wire loads and the SPICE levels above them, except the coarse
cell and the fine stage of the delay line, which are the netlists that Magic extracts from their
layout. The runs are those of signoff in the CI run named under Sign-off, unless the row names
another.

A transistor run proves no low error rate. The lane compares every bit of one PRBS7 write burst
and one PRBS7 read burst; ngspice's devices are silent in transient and the bench adds no noise
or jitter, so zero errors in 128 bits each way says only that the eye is open at the sampling
point. The model's timing margin is an estimate at a bit error rate of 1e-12 that assumes 1 ps
rms of random jitter and 2 mV rms of noise at the slicer input, a supply-induced jitter of
±33.6 ps peak placed at its two peaks (the strobe path's 3.4 ps/mV at ss, code 40, by hand,
times an assumed 10 mV peak of supply noise, `doc/notes/model-supply-jitter.md`), and the
aligner's ±1-step dither. The channel is the project's own RLGC model, and no compliance with a standard is
claimed.

The read energy counts the slice's own supplies over the read burst at the pads. The DQS pair's
termination and its receiver and gate, which the eight DQ of a byte share, are counted at one
eighth, and the single-lane figure counts them whole. The write serializer's clocks stop while
the slice reads.

Read energy per supply over the read burst (pJ/bit, schematic, `lane` in the CI run):

| Supply | Feeds | Counted as | tt | ss | ff |
|---|---|---|---|---|---|
| vdd_tx (VDD) | write clocks, clock gates and write serializer | DQ | 0.080 | 0.071 | 0.091 |
| vdd_rx (VDD) | receiver: selectors, slicers, deser4, delay line, phases, divider | DQ | 0.903 | 0.803 | 1.016 |
| vddq_dq (VDDQ) | DQ driver legs as termination | DQ | 3.542 | 3.200 | 3.886 |
| vddq_ref (VDDQ) | reference ladder | DQ | 0.100 | 0.086 | 0.117 |
| vdd_gate (VDD) | gate serializer | DQS, one eighth | 0.031 | 0.028 | 0.035 |
| vdd_dqs (VDD) | DQS receiver, gate and the byte's strobe distribution | DQS, one eighth | 0.360 | 0.298 | 0.440 |
| vddq_dqs (VDDQ) | DQS pair termination | DQS, one eighth | 7.124 | 6.424 | 7.838 |

The lane bench runs the model's block runs at its corner, trains on the model, and only then
runs the transistor decks with the codes that the training left. The ZQ codes come from the
logic's ZQ state machine (`rtl/zq_cal.sv` in Icarus) on the comparator and replica legs of that
corner. The delay code is the sampling code that the model's aligner (`mulstro/model/aligner.py`,
which follows the logic's step, lock and midpoint rules and cycle latency) leaves from the
logic's reset code 0, after the final locks on the trained references. The reference taps come
from the logic's reference search (`rtl/vref_search.sv` in Icarus), run on the model's
read at each slicer's own sampling phase against the taps and slicer offset of that corner. The
gate slots come from the logic's gate training. A short run at the corner gives the gate
serializer's latency into the gate's real loads (the DQS gate and the enable's distribution
buffer) and the gate's setup time, the least lead of the enable over the strobe's
rising edge at which the gate still passes a first pulse at least 90% as wide as the later ones
(on a 10 ps grid, 90, 150 and 60 ps at tt, ss and ff in the CI run). The logic bench's testbench then runs the
whole logic in Icarus with that latency and setup and with the first strobe edge at the gate on
the lane's phase (`benches/lane/gate_training.py`), and the sequencer's gate search picks the
delay. The search counts strobe/4 edges and reads no DQ bit, so the testbench's stand-in
receivers carry the probes' bits there. The lane opens the gate in the slot that the trained
delay gives and keeps it open for the read control's window of 135 UI for eight 16-bit words
(slots 9 to 144), which covers the static and toggling preamble, the data and the postamble.

The lane runs its write burst and its read burst as two decks side by side. The write deck
holds the clocks, the write serializer, the driver, the channel with both neighbours and the
terminating DRAM. Its bytes and the driver's `drive_en` and `odt_en` are the logic's own for a
PRBS7 burst of eight words (`benches/lane/tb_write.sv`, `mulstro_logic` in Icarus with
CONTROL[4] set), each applied through 50 Ω with 50 ps edges 150 ps after its clk250 edge, and the
neighbours' drivers follow the same enables. The receiver, idle with its gate closed, takes part only through its load on
the pad (the 15 fF pad-to-slicer wire and both slicers' inputs, from an AC run at the corner).
The read deck holds every transistor of the slice: the write serializer with its clocks gated,
the driver's legs as termination, the gate serializer, the receiver and the DQS pair's
termination. The model-against-transistor rows compare the lane's read eye at the slicer input
with the model's eye for the same bits, neighbours and tap, both measured by the lane's eye code
(noise and jitter off in the model).

## Retraining on transistors

`make retrain-lane` (`benches/lane/retrain.py`, one folder a corner under `build/retrain/`) shows
a periodic retrain on the transistor lane. It trains on the model as the lane does and keeps what
the training leaves (both kept edges with their kinds, the split of the swapped locks, the
sampling code, taps, ZQ and gate codes). It then moves the byte's data (DQ and both neighbours)
against DQS at the DRAM by three steps of the line at kept edge A, as a change of temperature or
supply moves the DQ-to-DQS timing, while ZQ, taps and gate keep their trained codes. The DRAM
sends the static preamble, the toggling preamble and the 64-UI 1010 retrain preamble through the
lane's read deck, with every transistor of the slice. The line's code bits come from bench
sources (50 Ω, 50 ps edges) that follow the RTL aligner (`rtl/mulstro_aligner.sv` in Icarus,
`benches/lane/tb_retrain.sv`) on the burst's own deser4 outputs: the burst is run again with the
aligner's schedule until the schedule no longer changes, at most five times. A registered code
reaches the line 200 ps after its strobe/4 edge, which stands for the code register and the
multiplexer. The aligner's result replaces kept edge A, the sampling code is set by the
sequencer's rule, and the lane's PRBS7 read (complemented, 128 bits, every bit compared) runs at
that code with the same drift.

| Figure, one run a corner by hand | tt | ss | ff |
|---|---|---|---|
| Drift of the data (steps, ps) | +3, +29.0 | −3, −39.3 | +3, +19.7 |
| Kept edges A and B before (codes), kind of A | 14.5, 66.5, rising | 20.5, 60.5, falling | 54, 127.5, rising |
| Codes during the burst | 15, 16, 17, 18, 19 | 21, 20, 19, 18, 19 | 54, 55, 56, 57, 58 |
| Runs of the burst to the fixed point | 2 | 3 | 2 |
| Edge A after (codes), every vote agreed | 18.5, yes | 18.5, no | 57.5, yes |
| Sampling code before, after | 41, 43 | 41, 40 | 91, 93 |
| PRBS7 read after the retrain, bits compared / errors | 128 / 0 | 128 / 0 | 128 / 0 |
| Read eye at the slicer input, height (mV) / width (UI) | 404.6 / 0.897 | 380.4 / 0.899 | 431.6 / 0.897 |
| CPU time, whole run (minutes) | 42.9 | 48.5 | 48.8 |

These figures come from the schematics with both drawn delay cells extracted, the RTL aligner
as it stood before its step select (commits d4543f0 at tt and ss, efad00d at ff), and the
model's training. The step select changed no code in a lockstep run of both aligners on the
same random input, by hand, and no code of the logic bench. Each corner ran one drift direction;
the other direction was not run, because a corner costs 43 to 49 CPU minutes, and for the same
reason the run is not part of CI. Edge A moved 4, 2 and 3.5 steps for a 3-step drift at tt, ss
and ff, which is 0.5 to 1 step beyond the model's kept edge plus the drift; the bench does not
lock on the lane itself, so it cannot tell the model's offset from the transistors apart from a
retrain error (`doc/notes/lane-retrain.md`). At tt and ff every vote agreed, so STATUS[9] asks
for another retrain.

## Drawn cells

The coarse cell and the fine stage of the delay line are drawn by one Magic Tcl script each
(`layout/delay_coarse.tcl`, `layout/delay_fine.tcl`), which paints the devices on the kit's
layers, draws the wires and labels every port on Metal1. `make layout` writes the GDS into
`build/gds/`, and `make plots` draws the pictures below with KLayout's Python module. Every bench
of the slice (lane, model, delay) simulates the two cells as Magic extracts them, with their
wiring capacitance, because `signoff/mulstro.toml` gives each its `layout` and
`parasitics = "c"`.

The coarse cell holds five gates side by side, NMOS below and PMOS above. The forward pair
(next, forward) are inverters. Each NAND's two series NMOS lie on one diffusion strip crossed by
two gates, and its stack's mid node is bare diffusion with no contact and no wire. The fingers
are 0.5 µm (NMOS) and 0.44 µm (PMOS), 2.5 times the narrowest, because the cell's own poly and
links add about 1 to 1.6 fF to each node whatever the device size, and wider devices dilute it.
The fine stage keeps its two NANDs and puts its three binary loads on the node between them,
each a PMOS gate of 0.24 µm fingers (1, 2 and 4 fingers) behind its switch.

The cells' own configuration, `signoff/delay_cells.toml`, checks both against the kit's KLayout
DRC deck, matches them with Magic and netgen, extracts their capacitance, and runs the bench
`drawn` (`benches/drawn/drawn.sp`): the last two double cells driven by a passing coarse cell,
the half cell with its turning neighbour and the fine stage, loaded by the strobe phases' cell,
with the selects and the settling window made by the line's own decoder gates (schematic), on a
running 1 GHz strobe, stepping codes 224 to 255 one at a time across three coarse-to-fine
boundaries and holding each code for 8 ns. `benches/drawn/post.py` prints `step_ps`, the sign of
each boundary step and any edge faster than the faster of a step's two codes.

| Cell | Area (µm²) | Wiring capacitance (fF) | DRC | LVS |
|---|---|---|---|---|
| delay_coarse | 39.8 | 7.6 | clean | match |
| delay_fine | 78.6 | 12.6 | clean | match |

| Bench `drawn`, both cells extracted | tt | ss | ff | Limit |
|---|---|---|---|---|
| Largest step between adjacent codes, 224 to 255, mean of the rising and falling edge (ps) | 12.59 | 17.39 | 8.56 | 25 |

These figures come from the extracted layout, in the CI run named under Sign-off. The coarse cell
steps 72.9 and 76.9 ps at tt, 103.4 and 111.5 ps at ss and 52.2 and 56.1 ps at ff (codes 0 to 8 and
8 to 16, a stepped sweep of the whole line by hand with the coarse cell extracted and the first
drawn fine stage, `doc/notes/layout-delay-coarse.md`), within the 120 ps that the fine stage can
follow at ss. The first drawn cell, with contacted stack mid nodes and near-minimum devices,
stepped 139 to 145 ps at ss. With the fine stage's loads at 0.24 µm a finger, every boundary step
of the whole line (codes 8k+7 to 8k+8, mean of the two edges) came to 5.2 to 11.1 ps at tt, 8.2 to
18.1 ps at ss and 6.5 to 11.7 ps at ff, and 2.4 to 19.6 ps over four ss mismatch samples on 8
boundaries each, inside the architecture's 1 to 22 ps (stepped sweeps by hand on the extracted
cells, `doc/notes/delay-fine-drawn.md`). The fine stage takes 229 ps at code 0 at ss. The delay
rows under Results give the whole line at ss and ff with mismatch.

![Drawn coarse cell](doc/plots/delay_coarse.png)

![Drawn fine stage](doc/plots/delay_fine.png)

## Sign-off

`signoff` is a required tool: it judges the slice against the locked limits in
`signoff/mulstro.limits.toml`, from `signoff/mulstro.toml`, and the drawn cells against
`signoff/delay_cells.limits.toml`, from `signoff/delay_cells.toml`. Only a run whose last line is
`SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on items that
`signoff/pending` lists, each with its reason. The rows of that file whose key has no colon are
parts of the specification that are not built yet, which signoff does not print, so CI prints the
file after both verdicts.

The CI run named above is `.ci/run` on a clean clone of commit 722867b with an empty HOME, on
this machine with 8 cores and nothing else running. It took 49 minutes of wall time and exited 0.
The slice's configuration ended in `SIGNOFF OPEN`: its spec check met 29 of 37 items, and every
failing item is listed in `signoff/pending` (the delay step row at ss, the aligner's drift row at
ff and the six flow rows). Its faults check caught all four planted faults (the ZQ divider, the
reference ladder, the logic's capture window and the true strobe phase's pull-up, which moves the
model's settling row). The drawn cells' configuration ended in `SIGNOFF PASS`: DRC, LVS,
extraction and the row `drawn_step` passed for both cells at tt, ss and ff, and its fault (a
coarse-cell NMOS source left off the vss rail in the layout script) was caught by LVS. The
commits after it change only the README, the datasheet and the text of `signoff/pending`.

CPU time of each bench in that CI run, as each bench printed it (`cpu_s`, or the CPU seconds in
its log), single-threaded ngspice, Icarus and Python, with the rest of the sign-off running
beside it on eight cores. The drawn bench prints no CPU time, so its row gives the span of each
single-threaded run's folder from its file times. Every bench finished in under half of its
`minutes`, the logic bench only just (296 s of wall time against 10 minutes).

| Bench | Runs | Minutes each | Minutes in all |
|---|---|---|---|
| lane | tt, ss, ff | 29.2, 27.6, 29.2: block runs 7.3, 6.3, 7.4; training, gate runs and the write and read decks 22.0, 21.3, 21.9 | 86.1 |
| model | tt, ss, ff | 6.7, 6.4, 6.5 | 19.6 |
| delay | ss and ff, each nominal and 8 mismatch samples | 1.8 to 2.7 | 42.4 |
| vref | 3 corners and 16 mismatch samples | 0.2 to 0.4 | 6.0 |
| zq | 3 corners, ss at −40 °C and 8 mismatch samples | 0.2 to 0.3 | 3.0 |
| logic | one | 4.9 | 4.9 |
| faults | zq and vref at 3 corners, logic once, the strobe-phase fault's model bench at 3 corners | 0.7, 0.7, 4.3 and 18.4 | 24.1 |
| drawn (delay_cells) | tt, ss, ff, with DRC, LVS, extraction and the layout fault | 5.6, 5.2, 5.6 and under 0.1 | 16.4 |
| signoff in all | | | 202.5 |

The whole sign-off took 202.5 CPU minutes, over the 200 of the architecture's budget and the 150
that the CPU budget aims at, which `signoff/pending` records under `cost-lane`. The CI run before
it (commit 3425986, its first 12 minutes beside another CI run) took 192.3. The growth lies in
benches that this change did not touch: the delay bench went from 37.2 to 42.4 minutes and the
lane's block runs from 17.4 to 21.0, while the lane as a whole went from 85.2 to 86.1 with its
write deck on the logic's burst (2.8 CPU minutes at tt by its ngspice log). The lane's decks still take 21.3 to 22.0 minutes a corner against an aim
of 15, which `cost-lane` also lists.

## Getting started

You need the machine's ngspice 45, xschem, Magic, netgen, KLayout (with its Python module in
`$PYTHON_EXE` for the layout pictures), signoff, Icarus Verilog, Verilator, Yosys, GNU make,
Python 3.11 and the IHP SG13G2 kit under `$PDK_ROOT`. scikit-rf, NumPy, SciPy, matplotlib,
pytest and cocotb come from pip, which `make check` installs first.

| Command | What it runs |
|---|---|
| `make check` | Netlists and the drawn cells' GDS from source, RTL lint and synthesis check, pytest, `signoff run` on `signoff/mulstro.toml` and `signoff/delay_cells.toml`, then `signoff/pending` (what `.ci/run` calls) |
| `make layout` | The drawn cells' GDS in `build/gds/`, each from its Magic script in `layout/` |
| `make lane-tt` | The transistor lane at the typical corner through `signoff sim` |
| `make logic-bench` | The logic's reset test and self-checking bench around the model |
| `make blocks` | Serializer, reference, delay-line and strobe-path benches |
| `make review` | Isolated reads at tt, ss and ff, the code-step glitch run, overdrive and ZQ runs |
| `make crossed` | ZQ, reference, strobe and delay benches at the four crossings of the ranges |
| `make delay-compare` | The composed delay bench beside a stepped sweep of codes 0 to 16 and 240 to 255 at ss and ff, each step's difference |
| `make channels` | The transistor lane at tt on a 45 mm trace with 0.75 nH packages and on a 90 mm trace with 1.5 nH |
| `make lane-polarity` | The transistor lane at ss on the complemented read data and on the PRBS7 itself, with the model's eye error on each |
| `make glitch-turn` | Every turn-point code step both ways on the whole extracted line at tt, ss and ff (several CPU hours) |
| `make aligner-timing` | One aligner synthesised alone and timed by OpenSTA at the slow corner; fails on a negative slack (−0.90 ns today, `doc/notes/logic-aligner-loop-timing.md`) |
| `make flow` | The logic for a byte through the stock OpenROAD flow (see Logic flow) |
| `make plots` | Channel loss, read eyes, bathtub, training trace and the drawn cells, from runs and GDS already made |

## Blocks

| Block | Kind | File | Ports |
|---|---|---|---|
| word_buffer | leaf | cells/word_buffer.sch | in out vdd vss |
| clock_buffer | leaf | cells/clock_buffer.sch | in out vdd vss |
| clock_gate | leaf | cells/clock_gate.sch | clk en gclk vdd vss |
| clock_inverter | leaf | cells/clock_inverter.sch | in out vdd vss |
| tx_clocks | SPICE | spice/tx_clocks.sp | clk250_in clk500_in clk1g_in write_en_in clk250 clk500 clk1g wclk250 wclk500 wclk1g vdd vss |
| latch_mux | leaf | cells/latch_mux.sch | d0 d1 clk clkb q vdd vss |
| serializer | SPICE | spice/serializer.sp | d0..d7 clk250 clk500 clk1g q vdd vss |
| predriver | leaf | cells/predriver.sch | in pu_en pd_en pu_n pd vddq vss |
| pd_leg | leaf | cells/pd_leg.sch | pad pd code[6]..code[0] vss |
| pu_leg | leaf | cells/pu_leg.sch | pad pu_n code[6]..code[0] vddq vss |
| driver | SPICE | spice/driver.sp | pad data drive_en odt_en pu6..pu0 pd6..pd0 vdd vddq vss |
| zq_select, zq_swap | leaf | cells/zq_select.sch, cells/zq_swap.sch | see the schematics |
| zq_comparator | SPICE | spice/zq_comparator.sp | zq replica select_pd cal_clk swap above vdd vddq vss |
| vref_ladder | leaf | cells/vref_ladder.sch | tap[63]..tap[0] vddq vss |
| vref_select | leaf | cells/vref_select.sch | tap[63]..tap[0] code[5]..code[0] vref vdd vss |
| slicer | leaf | cells/slicer.sch | inp inn clk q qb vdd vss |
| deser4 | leaf | cells/deser4.sch | d clk clk500 clk250 q[3]..q[0] vdd vss |
| dqs_rx | leaf | cells/dqs_rx.sch | dqs_t dqs_c out vdd vss |
| dqs_gate | leaf | cells/dqs_gate.sch | strobe enable gated vdd vss |
| strobe_distribution | leaf | cells/strobe_distribution.sch | in out vdd vss (the byte's strobe and enable to eight lines) |
| delay_coarse | leaf, drawn | cells/delay_coarse.sch, layout/delay_coarse.tcl | in next back_in back_out pass turn vdd vss |
| delay_fine | leaf, drawn | cells/delay_fine.sch, layout/delay_fine.tcl | in out code[2]..code[0] vdd vss |
| delay_early, delay_select, delay_turn0..14, delay_half | leaf | cells/delay_*.sch | the decoder's gates |
| delay_settle, delay_hold | leaf | cells/delay_settle.sch, cells/delay_hold.sch | the settling window of a coarse step and the fine bits it holds at 7 |
| delay_line | SPICE | spice/delay_line.sp | in out c7..c0 vdd vss (and delay_line_pair) |
| strobe_phases | leaf | cells/strobe_phases.sch | in strobe strobe_b vdd vss |
| reset_buffer | leaf | cells/reset_buffer.sch | in out vdd vss |
| divider | leaf | cells/divider.sch | clk rst clk500 clk250 vdd vss |
| strobe4_buffer | leaf | cells/strobe4_buffer.sch | in out vdd vss |
| strobe_path | SPICE | spice/strobe_path.sp | dqs_t dqs_c enable c7..c0 strobe strobe_b clk500 clk250 vdd_dqs vdd vss |
| receiver | SPICE | spice/receiver.sp | dq dqs_t dqs_c enable va5..va0 vb5..vb0 c7..c0 e3..e0 o3..o0 strobe4 vdd_dqs vdd vddq vss |
| mulstro_logic | RTL | rtl/mulstro_logic.sv | see Logic |

The driver's `odt_en` enables the pull-up legs both as termination and as the high side of a
write, so a write asserts `drive_en` and `odt_en` and a read asserts `odt_en` alone. The logic
raises both with the first word of a write and holds both one clk125 cycle past the last word,
because the serializer sends the last byte during the next 12 UI after that byte's clk250 edge.
`odt_en` also covers the read window.
`vdd_dqs` feeds the DQS receiver and gate, which the eight DQ of a byte share.

## Logic

The logic (`rtl/`, one module a file) serves a byte of eight DQ. It runs ZQ calibration with the
comparator's input swap, gate training, a per-bit bang-bang aligner on each bit's strobe/4,
capture-edge selection per deser4 output, a per-bit bit-slip trained on PRBS, the reference
search per slicer, a sequencer with a time-out and flag on every step, PRBS7 generation and
checking, the write gearbox 16:8, the read 1:8 and 8:16, and retraining from the kept edges. It
is checked with Verilator lint and a Yosys synthesis (`make logic-lint logic-synth`), an Icarus
reset test, and a cocotb bench that closes its loops around the receiver model for eight DQ.

Each aligner runs on its own DQ's strobe/4. It captures the deser4 outputs o0, e0, o1 and e1 on
the rising strobe/4 edge and o2, e2, o3 and e3 on the falling edge, each on the edge farther from
its change. The edge that takes a word's first half also works out the vote for every count
that the second half's four samples can add, and code+1 and code−1 beside the held code. The
vote and the code step on the rising edge after a word's last capture, half a strobe/4 period
later, through a select of those four samples only (`mulstro_aligner_step`), so the new code reaches the
slicers from the third decision of the next word but one. A lock votes on 16-bit words, and its
sum and estimate are registered one edge after its last vote. A retrain votes on every 8-bit word
from the third strobe/4 edge on, skips a word still captured at the code it has left, drops the
first even and odd pair of the word a step reaches, and judges the last word after the burst.
Its result is the midpoint of the two judged codes around the last change of vote, or half a
step past the last judged code when every vote agreed (STATUS[9] then asks for another retrain).
A retrain moves only its own kept edge, and the sampling code is the midpoint of the two kept
edges. While the gate is closed the line's code is the clk125 preset, and the aligner's register
takes over at its first strobe/4 edge, when both are equal.

Every clock domain releases its reset through its own synchroniser, with asynchronous assertion.
The crossings are made as follows.

| From | To | Signals | Made by | Constraint |
|---|---|---|---|---|
| rst_ni | clk125, clk250 | reset | two-flop reset synchroniser each (`mulstro_reset_sync`) | false path from rst_ni; recovery and removal timed after the synchroniser |
| clk125 | each strobe/4 | aligner clears | released while every strobe/4 is stopped, because a strobe/4 synchroniser would swallow a burst's first edges | false path to the aligners' reset pins |
| clk125 | each strobe/4 | run, retrain mode, edge kind, swap, preset code | written only while that DQ's gate is closed | false path |
| clk125 preset, strobe/4 register | delay_code_o | the line's code | multiplexer switched at the first strobe/4 edge, when both inputs are equal | maximum delay from strobe/4 to delay_code_o |
| each strobe/4 | clk125 | lock done, estimate, retrain result, all-agree flag, end reached | read only after the burst, with the strobe stopped | false path |
| each strobe/4 | clk125 | delay_code_o read through the CODE register | read while the slice is idle | false path |
| each strobe/4 | clk125 | the gate probe's edge count | read while the probe's gate is open, at least 15 ns after the last strobe/4 edge of the word | false path |
| deser4 | each strobe/4 | o0, e0, o1, e1 and o2, e2, o3, e3 | captured on the farther strobe/4 edge; the outputs change 1.16 to 2.82 ns after the previous edge of the same kind at tt, ss and ff | input delays on the rising and the falling strobe/4 edge |
| each strobe/4 | each strobe/4 | the second half's samples into the vote select and the code | half-cycle path inside the loop | timed, 2 ns |
| deser4 | clk250 | read path's rising and falling picks | trained capture edge, at least 1 ns from each change | false path |
| clk125 | clk250 | read control, write path, read path | one source, designed phase, balanced trees | synchronous clocks; two-cycle path into the read path's choice and word delay |
| zq_above_i | clk125 | comparator | two-flop synchroniser (`mulstro_sync`) | false path to its first flop |

| Port | Width | Clock |
|---|---|---|
| clk125_i, clk250_i, rst_ni | 1 | |
| dfi_wrdata, dfi_wrdata_en | 16 per DQ, 1 | clk125 |
| dfi_rddata_en | 1 | clk125 |
| dfi_rddata, dfi_rddata_valid | 16 per DQ, 1 | clk125 |
| tx_data_o | 8 per DQ, bit 0 first | clk250 |
| rx_even_i, rx_odd_i | 4 and 4 per DQ | that DQ's strobe/4 |
| strobe4_i | 1 per DQ | |
| delay_code_o | 8 per DQ | the aligner, or the sequencer while the gate is closed |
| vref_code_a_o, vref_code_b_o | 6 and 6 per DQ | clk125 |
| pu_code_o, pd_code_o, drive_en_o, odt_en_o | 7, 7, 1, 1 | clk125 |
| gate_pattern_o | 8 | clk250 |
| zq_above_i, zq_swap_o, zq_select_pd_o | 1 each | clk125, with a two-flop synchroniser on zq_above_i |
| train_read_o, train_pattern_o, train_words_o | 1, 2, 8 | clk125 |
| apb_psel_i, apb_penable_i, apb_pwrite_i, apb_paddr_i, apb_pwdata_i, apb_prdata_o, apb_pready_o, apb_pslverr_o | 8-bit address, 16-bit data | clk125 |

The register map has one 16-bit register per address.

| Address | Name | Access | Fields |
|---|---|---|---|
| 0x00 | CONTROL | R/W | [0] full training, [1] ZQ only, [2] full deskew, [3] retrain, [5] clear PRBS counters (commands, read as 0); [4] PRBS write data (reads back) |
| 0x01 | STATUS | R | [0] busy, [1] trained, flags [2] ZQ, [3] gate, [4] deskew, [5] reference, [6] bit-slip, [7] verify, [8] retrain discarded, [9] every vote of the last retrain agreed, [10] ZQ done, [15:11] sequencer state |
| 0x02 | ZQ | R | [6:0] pull-up code, [14:8] pull-down code |
| 0x03 | GATE | R/W | [5:0] gate delay in UI |
| 0x04 | DESKEW_FLAGS | R | [7:0] lock time-out per DQ, [15:8] edge out of range per DQ |
| 0x05 | VREF_FLAGS | R | bit 2i even slicer, bit 2i+1 odd slicer |
| 0x06 | RETRAIN | R | [7:0] DQ that reached an end, [8] next edge |
| 0x07 | LATENCY | R | [4:0] read latency in clk125 cycles |
| 0x10+i | CODE | R/W | [7:0] delay code of DQ i; a write sets the start code |
| 0x18+i, 0x20+i | EDGE_A, EDGE_B | R | [8:0] kept edge in half codes, [9] edge kind |
| 0x28+i | VREF | R | [5:0] tap A, [13:8] tap B |
| 0x30+i | CAPTURE | R | [7:0] clk250 edge per deser4 output, [10:8] phase bin |
| 0x38+i | READ | R | [3:0] bit-slip, [5:4] word delay, [12:8] this DQ's latency |
| 0x40+i | PRBS_ERRORS | R | read checker's error count, saturating |

## Logic flow

`make flow` takes the logic for a byte through the kit's stock OpenROAD flow (`$FLOW_HOME`,
platform ihp-sg13g2) with `scripts/flow.py` and the files in `flow/`: its own constraints
(`mulstro_logic.sdc`, with every crossing of the table above declared and a 5% derate), the
flow settings (`config.mk`: slang front end, area-led synthesis, slow and fast corners with their
Liberty, a hold margin of 50 ps, clock-tree clusters of 8), the step after the clock tree
(`post_cts.tcl`, which delays the earlier of clk125 and clk250 until both trees arrive together
and reads the constraints again) and the routing tracks on the cells' grid. The script sizes a
square core from the synthesised area without buffers for 60% use at global routing. The flow's
`make lvs` fails as installed and is not used.

The flow does not route yet within the CPU budget, so the bench `flow` (`benches/flow/flow.py`,
which reads the six figures from the flow's own reports) is not in the sign-off configuration
and the flow rows stay in `signoff/pending`. Sharing the sequencer's per-DQ arithmetic and the
reference searches' counters brought the flow's synthesis from 51,003 cells (4,475 flops,
618,524 µm² without buffers) to 38,022 cells (4,120 flops, 426,322 µm²). The read paths and the
aligners now hold most of the logic (`doc/notes/flow-size.md`).

| Run (3 threads, wall / CPU minutes) | Synthesis | Floorplan | Placement | Clock tree | Global routing | Detailed routing |
|---|---|---|---|---|---|---|
| 1: 41,111 cells, platform tracks, stock repair | 1.0 / 1.1 | 0.6 / 0.7 | 4.3 / 5.8 | 4.4 / 5.6 | repair held at −3.29 ns for over 10 minutes, stopped | |
| 2: 37,931 cells, platform tracks, 60% at global routing | 1.1 / 1.1 | 0.6 / 0.7 | 4.2 / 6.3 | 6.6 / 17.2 | 4.7 / 12.8 | pin access 5.4 / 16.1, first pass stopped at half with 6,037 violations |
| 3: 37,843 cells, tracks on the cells' grid, 59% at global routing | 1.0 / 1.1 | 0.7 / 0.8 | 4.5 / 6.7 | 3.3 / 6.6 | 3.8 / 10.0 | pin access 1.9 / 5.7, passes of 40.4 and 35.4 CPU minutes leaving 12,744 and 7,135 violations, stopped |

The core was 930 µm square in runs 2 and 3. At global routing, run 3 estimated a setup slack of
−3.88 ns at slow (the aligner's step decision) and −0.43 ns at fast, and a hold slack of +0.16 ns
at slow and 0.00 ns at fast. Balancing the trees brought clk125 and clk250 to 1.596 and 1.604 ns
at slow (0.385 ns apart before) and cut the hold buffers after the tree from 714 to about 100
(`doc/notes/flow-clock-balance.md`, `doc/notes/flow-routing-cost.md`).

## The model

`mulstro/model/` builds the read lane from block runs at the corner: edge responses of the DRAM
model through the channel into the receiver's front end with both neighbours, slicer offset,
aperture and clock-to-output, the deser4's timing, the strobe path's delay and duty cycle, and
the delay per code. It builds a statistical eye with the stated noise and jitter and the aligner's
±1-step dither, and mirrors the logic's aligner with its exact cycle latency (`aligner.py`). A
deskew ends with both final edges locked twice, once with ties following the usual slicer and
once with them handed to the other, and the sampling code is the mean of the four locks, because
each lock settles on one slicer's crossing and a midpoint of two would keep half of the data's
rise-fall skew (`doc/notes/model-p1-centre.md`).

Each edge response is run for 40 ns, long enough that the rising and falling tails end within
0.5 mV of each other, and the block run fails otherwise. The statistical eye and the waveform
carry every edge's symmetric part, (R − F)/2, over the whole memory, while the part in which a
rise and a fall differ, (R + F)/2, lasts until the next edge takes over. Carrying that part over
the whole memory set the levels 10 to 13 mV above the lane's at ss and 50 mV above a 1010
transistor run at ff, and the present rule reads 899.9 mV against the transistors' 896.0 mV on
that run (`doc/notes/model-polarity.md`). The model's eye folds every bit of the burst, the first
bit after the idle line included, and the neighbours lead the read by the ten bits that the lane
sends before it.

The receiver API (`Receiver.decide`) is what the logic bench's analog side calls. The parameters of
the typical corner that the logic bench uses are in `mulstro/model/data/tt.json`, written by
`python3 -m mulstro.model.parameters --corner tt`, or copied from the `parameters.json` that the
model bench writes at tt. The present file comes from the model bench run at tt under signoff, with
both drawn delay cells extracted, the byte's strobe distribution and the present phase stages
(`signoff sim signoff/mulstro.toml model --corner tt`). The model
and lane benches make their own block runs at each corner and do not read it.

## The channel and the DRAM model

`mulstro/channel.py` builds a three-conductor RLGC ladder in 1 mm sections with skin and
dielectric branches: the controller package (1 nH and 8 mm), 60 mm of board trace and the DRAM
package (1 nH and 5 mm), 40 Ω at 0.6c, 5.0 dB of insertion loss at 1 GHz between 40 Ω ports with
the pads excluded, and 200 fF of pad and ESD at each end (at the controller the kit's ESD diodes
count toward it). DQ is the middle conductor and its neighbours carry PRBS7 of other seeds both
ways. The DQS pair runs on its own copy. `tests/test_channel.py` compares the ladder's ngspice
pulse response with an FFT of its S21 from the same model in scikit-rf.

The DRAM is a bench model, `benches/lane/dram.sp`: a 40 Ω driver with 60 ps edges, 60 Ω
termination to VDDQ while the slice writes, and DQS edge-aligned with the four-cycle read
preamble (two cycles static low, then two toggling cycles) and a one-cycle postamble in which
DQS makes one more full cycle (a rising and a falling edge) after the last data edge. Gate
training fails with a static postamble, because a one-word gate probe passes only on the third
falling strobe/4 edge, which the postamble's rising edge makes. The DRAM's write sampler
decides at the centre of the eye that it sees at its own pad, against its own reference at
0.7 VDDQ.

The slice needs that preamble. The strobe path delays every edge by more than one UI, so the
first bit of a read is taken on a preamble edge. With two toggling cycles the earliest edge
through the gate leaves the pads 2 ns before the first data edge, and the largest strobe delay
from the pads to the slicer clock that still reaches the first bit is about 2.17 ns. With one
toggling cycle that bound falls to about 1.17 ns, which the strobe path exceeds at ss, and the
first bit of a read is lost (`doc/notes/lane-first-bit-preamble.md`). The gate search probes a
one-word read and passes a delay only when every DQ counts three strobe/4 edges, so the gate
opens inside the static part of the preamble.

The read data are the complement of the PRBS7 (seed 0x35), so they begin with 0 where DQ idles
high and the deser4 outputs hold 1 before the burst, and a first bit that no strobe edge reaches
counts as an error. The bit comparison only takes shifts that keep every sent bit.

The lane and model commands take the trace length and the package inductance as options
(`--trace-mm`, `--package-nh`, or `MULSTRO_TRACE_MM` and `MULSTRO_PACKAGE_NH`); without them the
channel is the one above, to the byte. Every lane deck carries `.options rshunt=1e11`, which its
read deck needs to find the operating point (`doc/notes/lane-other-channels.md`).

`make channels` ran the lane at tt on two other channels, on the schematic cells before the drawn
cells went back into the slice (commits 230e8f6 and fd93d5f of the branch that built the
options, with `rshunt=1e12`). Both read and wrote every bit. On the 90 mm trace the model's eye
is 25% taller than the lane's, beyond the 20% that the specification sets on its own channel, so
the model's agreement does not carry over to a lossier channel. A 30 mm trace with 0.5 nH
packages did not reach its transistor decks, because its eye is wider than the reference
ladder's range and the reference search flags that (`doc/notes/lane-short-channel-reference.md`).

| Channel, tt, schematic | 60 mm, 1 nH (default) | 45 mm, 0.75 nH | 90 mm, 1.5 nH |
|---|---|---|---|
| Insertion loss at 1 GHz (dB) | 5.00 | 3.75 | 7.46 |
| Read bits / errors, write bits / errors | 128 / 0, 128 / 0 | 128 / 0, 128 / 0 | 128 / 0, 128 / 0 |
| Read eye, height (mV) / width (UI) | 404.4 / 0.898 | 487.2 / 0.949 | 232.6 / 0.704 |
| Model against lane, height / width error (%) | 5.4 / 1.0 | 1.5 / 0.01 | 25.3 / 12.1 |

The lane recovers read bits as the logic does (`benches/lane/recovery.py`): each deser4 output
holds a fixed place in the word, is read on the clk250 edge at least 1 ns from its change, is
realigned to its word, and the stream is only shifted as a whole. Both eyes class every sample by
the bit that was sent, about the trained reference tap's voltage at the slicer and about the
DRAM's reference at its pad.

The plots are written by the scripts in `scripts/`. The read eyes come from the read decks of
the CI run named above (schematic with the drawn cells extracted), the bathtub and the training trace from the model on
`mulstro/model/data/tt.json`, and the insertion loss from the channel model.

![DQ insertion loss](doc/plots/channel_loss.png)

![Read eye at the slicer input, tt](doc/plots/read_eye_tt.png)

![Read eye at the slicer input, ss](doc/plots/read_eye_ss.png)

![Read eye at the slicer input, ff](doc/plots/read_eye_ff.png)

![Model bathtub, tt](doc/plots/bathtub_tt.png)

![Delay code during training, one DQ](doc/plots/training_tt.png)

## Further documents

- `doc/design_review.rst`: the review findings with the test or run that covers each.
- `doc/notes/`: one note for each design failure met, with its cause and fix.
- `signoff/pending`: every unmet row and unbuilt part, with its reason.
