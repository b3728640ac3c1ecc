# Mulstro DQ slice

Mulstro is one DQ data slice of a DDR-style DRAM interface at 2 Gb/s per pin in IHP SG13G2
1.2 V CMOS, for 1.2 V ±5% and −40 to 105 °C. Its driver is a segmented pseudo-open-drain
pull-down whose PMOS pull-up legs also serve as the on-die termination, so one calibrated leg
type sets 60 Ω whether the slice drives or terminates. Its receiver compares DQ with one rppd
reference ladder that has its own 6-bit tap for each of the two half-rate StrongARM slicers, so
reference-voltage training cancels each slicer's own offset without a separate offset DAC. The
strobe reaches the slicers through a differential DQS receiver, a gate opened by a
register-timed enable, and a per-bit delay line of 32 coarse cells and a 3-bit fine stage.

## Block diagram

```
 write  tx_data[8] -> 8:1 latch-mux tree -> predriver -> 6 pd_leg (40 ohm) ---+
        (clk250, clk500, clk1g)                       4 pu_leg (60 ohm) ---+-- DQ pad (ESD) == channel == DRAM model
 read   DQ pad -> slicer_even (vref tap A) -> deser4 -> rx_even[4]
              -> slicer_odd  (vref tap B) -> deser4 -> rx_odd[4]
        DQS_t/DQS_c pads (4 pu_leg each) -> dqs_rx -> dqs_gate -> delay_line -> strobe, strobe_b
        gate enable -> second chain of the delay-line pair -> divider reset;  divider -> clk500, clk250 (strobe4)
```

## Results

Every figure below comes from the schematic (xschem leaf cells with the kit's junction areas and
estimated wire loads, SPICE levels above them) simulated in ngspice 45 with the kit's models.
None comes from a drawn layout yet, and none from a model.

Lane figures come from the bench `lane` (`python3 -m mulstro.lane`, run by `signoff run` at
each corner, or by `make lane-tt`). The block figures come from each block's own bench, named in
the last column. Limits are the specification's.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| PRBS7 write burst, bits compared / errors | 136 / 0 | not measured | 136 / 0 | ≥127 / 0 | lane |
| PRBS7 read burst, bits compared / errors | 144 / 0 | not measured | 144 / 0 | ≥127 / 0 | lane |
| Bit rate (Gb/s) | 2.000 | not measured | 2.000 | ≥2 | lane |
| Read eye at the slicer input, height (mV) | 413 | not measured | 434 | ≥180 at ss | lane |
| Read eye at the slicer input, width (UI) | 0.88 | not measured | 0.88 | ≥0.55 at ss | lane |
| Read energy, termination included (pJ/bit) | 11.4 | | | ≤6 at tt (stretch) | lane |
| ZQ codes, pull-up / pull-down | 33 / 29 | 66 / 64 | 9 / 11 | | `python3 -m mulstro.zq` |
| Pull-down, pull-up and termination after calibration (Ω) | 39.6, 59.6, 59.6 | 39.9, 60.0, 60.0 | 39.5, 59.8, 59.8 | 36–44, 54–66 | `python3 -m mulstro.zq` |
| Largest reference step (mV) | 7.19 | 6.83 | 7.55 | ≤8 | `python3 -m mulstro.vref` |
| Delay range (ps) | 2068 | 3116 | 1455 | ≥600 | `python3 -m mulstro.delay` |
| Largest delay step (ps) | 9.5 | 14.2 | 8.3 | ≤25 | `python3 -m mulstro.delay` |
| Serializer, PRBS7 bits compared / errors | 152 / 0 | 152 / 0 | 152 / 0 | | `benches/serializer/check.py` |
| Slicer and deser4, 10 to 600 mV overdrive, errors | 0 of 1360 | 0 of 544 | 0 of 544 | | `benches/rx/overdrive.py` |

At the slow corner the lane's strobe path works, but the slicers' decisions fail during the read
and the deser4 outputs hardly change, so the lane stops and prints nothing there. This is open
in `signoff/pending` and described in `doc/notes/lane-slow-corner.md`. The read energy is about
twice the stretch limit because every block of the slice draws from the two supplies during the
read, the write serializer's clock tree and both delay-line chains among them. The block
figures come from the runs named in the last column on the design committed here; the delay
line's own rows judge the drawn layout, which does not exist yet.

A transient run proves no low error rate. The lane compares every bit of one PRBS7 write burst and
one PRBS7 read burst; ngspice's devices are silent in transient, and the bench adds no noise or
jitter, so zero errors in a few hundred bits says only that the eye is open at the sampling
point. The channel is the project's own RLGC model, and no compliance with a standard is
claimed.

Until the training logic exists, the lane's ZQ, reference, delay and gate codes come from short
block runs that the lane script makes at its corner before the lane deck: a pull-up and pull-down
replica search against 240 Ω, a DC run of the read levels and the ladder taps, a probe of the
strobe path at delay code 0, and a delay-versus-code sweep. signoff/pending lists this as
`lane-codes`.

## Sign-off

`signoff` is a required tool: it judges the project against the locked limits in
`signoff/mulstro.limits.toml`, from `signoff/mulstro.toml`. Only a run whose last line is
`SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on rows that
`signoff/pending` lists, each with its reason. The rows of that file whose key has no colon are
parts of the specification that are not built yet, which signoff does not print, so CI prints the
file after the verdict.

At present `make check` ends in `SIGNOFF OPEN`: the five PRBS rows at the typical corner are met
on transistors, and every other row waits in `signoff/pending` with its reason.

## Getting started

You need the machine's ngspice 45, xschem, signoff, GNU make, Python 3.11 and the IHP SG13G2 kit
under `$PDK_ROOT`. scikit-rf, NumPy, SciPy, matplotlib and pytest come from pip, which both
commands below run first.

Run the transistor lane at the typical corner and print its figures:

```
make lane-tt
```

Run the tests, the whole sign-off and print the open items (this is what `.ci/run` calls):

```
make check
```

The lane takes about 35 minutes of one core at each corner: the block runs that pick its codes take about 10 minutes and the 156 ns transistor deck about 25 (typical corner, this machine). `make check` builds every netlist
from source, runs pytest, runs `signoff run signoff/mulstro.toml` over the typical, slow and
fast corners, and prints `signoff/pending`.

## Blocks

| Block | Kind | File | Ports |
|---|---|---|---|
| latch_mux | leaf | cells/latch_mux.sch | d0 d1 clk clkb q vdd vss |
| serializer | SPICE | spice/serializer.sp | d0..d7 clk250 clk500 clk1g q vdd vss |
| predriver | leaf | cells/predriver.sch | in pu_en pd_en pu_n pd vddq vss |
| pd_leg | leaf | cells/pd_leg.sch | pad pd code[6]..code[0] vss |
| pu_leg | leaf | cells/pu_leg.sch | pad pu_n code[6]..code[0] vddq vss |
| driver | SPICE | spice/driver.sp | pad data drive_en odt_en pu6..pu0 pd6..pd0 vdd vddq vss |
| vref_ladder | leaf | cells/vref_ladder.sch | tap[63]..tap[0] vddq vss |
| vref_select | leaf | cells/vref_select.sch | tap[63]..tap[0] code[5]..code[0] vref vdd vss |
| slicer | leaf | cells/slicer.sch | inp inn clk q qb vdd vss |
| deser4 | leaf | cells/deser4.sch | d clk clk500 clk250 q[3]..q[0] vdd vss |
| dqs_rx | leaf | cells/dqs_rx.sch | dqs_t dqs_c out vdd vss |
| dqs_gate | leaf | cells/dqs_gate.sch | strobe enable gated vdd vss |
| delay_coarse | leaf | cells/delay_coarse.sch | see the schematic |
| delay_fine | leaf | cells/delay_fine.sch | in out code[2]..code[0] vdd vss |
| delay_line | SPICE | spice/delay_line.sp | in out c7..c0 vdd vss |
| divider | leaf | cells/divider.sch | clk rst clk500 clk250 vdd vss |
| receiver | SPICE | spice/receiver.sp | dq dqs_t dqs_c enable va5..va0 vb5..vb0 c7..c0 e3..e0 o3..o0 strobe4 vdd vddq vss |

The driver's `odt_en` enables the pull-up legs both as termination and as the high side of a
write, so a write asserts `drive_en` and `odt_en` together and a read asserts `odt_en` alone.

## The channel and the DRAM model

`mulstro/channel.py` builds a three-conductor RLGC ladder in 1 mm sections with skin and
dielectric branches: the controller package (1 nH and 8 mm), 60 mm of board trace and the DRAM
package (1 nH and 5 mm), 40 Ω at 0.6c, 5.0 dB of insertion loss at 1 GHz between 40 Ω ports with
the pads excluded, and 200 fF of pad and ESD at each end (at the controller the kit's ESD diodes
count toward it). DQ is the middle conductor and its neighbours carry PRBS7 of other seeds both
ways. The DQS pair runs on its own copy. `tests/test_channel.py` compares the ladder's ngspice
pulse response with an FFT of its S21 from the same model in scikit-rf.

The DRAM is a bench model in the lane script: a 40 Ω driver with 60 ps edges, 60 Ω termination to
VDDQ while the slice writes, and DQS edge-aligned with one static-low and one toggling preamble
cycle and a one-cycle postamble. The write sampler decides at the centre of the eye that it sees
at its own pad.

![DQ insertion loss](doc/plots/channel_loss.png)

![Read eye at the slicer input](doc/plots/read_eye_tt.png)

## Further documents

- `doc/design_review.rst`: the review findings with the test or run that covers each.
- `doc/notes/`: one note for each design failure met, with its cause and fix.
- `signoff/pending`: every unmet row and unbuilt part, with its reason.
