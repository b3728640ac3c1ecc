# Strobe phases: duty cycle close to its limit at high codes

## What was seen

With the new strobe phases the true phase's duty cycle fell with the delay code, and at the slow corner it reached the limit. On the strobe bench (schematic) it was 48.6%, 47.1% and 45.4% at codes 0, 128 and 255 at ss, 49.9% to 48.6% at tt and about 50.7% at ff. With the passives at bcs and the transistors at ss it was already 47.9% at code 0.

## Cause

Two parts add. The DQS receiver's output stage was centred on a bench without the channel (dqs-duty-cycle.md), and through the DQS channel copy with the termination at code 40 its output is high for only 48.6% of a period at tt and 47.5% at ss. The delay line then takes high time away as the code rises: at ss and code 255 its output is high 26 ps less than its input (duty cycle at the line's output against the gate's output on the same run). The phase paths take away about 5 ps more.

## Fix

The first inverter of `dqs_rx` has a wider NMOS (1.1 µm instead of 0.8 µm), which lowers its threshold so that the gated strobe is high for 50.6% and 50.8% of a period at ss and ff on the receiver alone with the same channel, and the line's loss is centred within the limits. The receiver's output still rests low while both pads sit at VDDQ before the preamble, in every strobe bench run after the change. The strobe bench after the change gives the duty cycle of the true phase below (schematic; the two ff crossings at codes 0 and 255 only).

| Corner | Code 0 | Code 128 | Code 255 |
|---|---|---|---|
| tt | 51.3% | 50.6% | 50.1% |
| ss | 51.1% | 49.3% | 47.7% |
| ff | 52.2% | 52.1% | 52.1% |
| ss at −40 °C | 51.5% | 51.5% | 51.3% |
| ff at 105 °C and 1.14 V | 52.2% | | 52.5% |
| ss with passives at bcs | 50.3% | 48.7% | 47.2% |
| ff with passives at wcs | 52.7% | | 52.5% |
