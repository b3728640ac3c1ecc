# Model bathtub: supply-induced jitter

## What was seen

The model's timing margin assumed 1 ps rms of random jitter and 2 mV rms of noise with the
aligner's dither, and no jitter from the supply. The strobe reaches the slicers through about
1.7 ns of CMOS at ss, while the DQ reaches them through no gate at all, so supply noise on the
receiver moves the sampling instant against the data.

## Sensitivity

The strobe bench (`benches/strobe/strobe.py` through `mulstro.model.strobe.measure`, by hand) was
run at ss and delay code 40, the sampling code that the training leaves at ss, with the corner's
header and with its supply 20 mV lower:

| VDD (V) | Pads to slicer clock (ns) |
|---|---|
| 1.14 | 1.6743 |
| 1.12 | 1.7416 |

That is 3.4 ps/mV. The tt and ff corners were not run, and their paths are shorter, so the ss
figure bounds them.

## The stated term

`mulstro/model/parameters.py` states the supply noise as 10 mV peak on the receiver's supplies,
faster than retraining follows. This is an assumption of the model, not a simulated figure. With
3.4 ps/mV it gives 33.6 ps peak (`SUPPLY_JITTER_S`), which the bathtub places at its two peaks
with equal weight (a dual-Dirac term) beside the random jitter and the dither. The model bench prints it as `supply_jitter_ps_peak`, and the bathtub plot names it
in its title. Every further millivolt of supply noise costs 3.4 ps of margin at ss.
