# Reference bench

The vref bench (`benches/vref/vref.py`) measures the reference DAC and the receiver offset after reference-voltage training at one corner or mismatch sample. Every figure comes from the schematic netlists of vref_ladder, vref_select, slicer and pu_leg. You run it by hand with `python3 benches/vref/vref.py --corner tt`, or with `--header FILE` for a corner of your own, and signoff runs it as the bench `vref`.

## Runs

Four short ngspice sessions and one Icarus run make up one corner or sample.

1. The ladder and both selectors, each loaded by its slicer's input device, are swept over all 64 codes in Gray order. One more point draws 1 uA out of each selected tap at code 32, which gives the taps' source resistance.
2. The pull-up replica is swept over its 128 codes against 240 ohm, the code nearer VDDQ/2 of the two that straddle it is picked, and the four termination legs at that code are run against the DRAM's 40 ohm pull-down through the channel's DC path. This gives the read low level; the high level is VDDQ.
3. Both slicers are clocked at 1 GHz through 50 ohm with 50 ps edges. Each slicer's reference comes from its tap voltage through the tap's source resistance onto a copy of the selector's hold capacitor. DQ comes from a 50 ohm source with 50 ps edges into 215 fF of pad and wire. A bisection with one decision each nanosecond finds two thresholds per slicer at the code nearest the eye centre: the DQ level at which the decision turns after a 0, and after a 1.
4. rtl/vref_search.sv runs in Icarus (`benches/vref/search_tb.sv`) for both slicers on one PRBS7 read at the trained sampling phase. The sampled DQ levels come from the read levels and the project's channel model (DQ and both neighbours driven through 40 ohm with 60 ps edges, 60 ohm termination, sampled half a UI after the step response's half-level crossing). Each slicer decides its own bits against its tap table plus the two thresholds of step 3, picked by its previous decision. Codes reach the decisions 4 words late, and 8 of every 32 words carry no data. The tap's own settling after a code change is not modelled; `benches/vref/settle.sp` measures it.
5. Step 3 is repeated with a narrow bracket at each trained code, where it differs from the first.

## Figures

| Figure | Meaning |
|---|---|
| step_mv | Largest step of either tap over its 64 codes |
| offset_mv | Largest magnitude, of the two slicers, of the slicer's threshold at its trained code (the mean of the two thresholds) minus the eye centre that training centred on |
| code_a, code_b | Trained codes |
| offset_a_mv, offset_b_mv | Each slicer's offset after training, with its sign |
| untrained_a_mv, untrained_b_mv | Each slicer's threshold minus its tap, at the first code |
| hysteresis_a_mv, hysteresis_b_mv | Threshold after a 1 minus threshold after a 0, at the first code |
| eye_centre_v, eye_height_mv | The modelled eye at the trained phase |

The threshold on a DC input is taken as the mean of the two thresholds. Between them a DC input gives alternating decisions, so that mean is the level at which half the decisions are ones.

## Notes for the reader

A run fails, with no figures, if any session or the search fails, if a bisection does not converge or ends on an edge of its bracket, or if either search sets its error flag.

The slicer's threshold depends on the node impedances at its inputs. In a prototype of step 3 at tt without mismatch (reference through 5 kohm, 450 fF at DQ), leaving out the DQ capacitance moved the mean threshold by 0.2 mV at a 0.66 V tap, 2.1 mV at 0.84 V and 4.7 mV at 1.02 V. Training takes such a shift out, because the search and the final figure use the same measured thresholds.

The search sees only the thresholds measured at the first code, shifted with the tap table. The threshold also moves with the tap voltage: in the same prototype the mean threshold lay 1.4, 2.7 and 3.2 mV above taps at 0.66, 0.84 and 1.02 V. The linear part of that dependence cancels in the centring. The offset figure itself is measured at the trained code.

The dwell of 17 words per code covers one PRBS7 period of one slicer's bits and the word lost after a gap. A shorter dwell sees only part of the pattern at each code, so the edges that the search finds can move with the pattern.
