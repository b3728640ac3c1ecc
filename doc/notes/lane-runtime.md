# Lane: a 45-minute transient at the typical corner

## Cause

The first whole lane carried two copies of the first-cut delay line (1,308 transistors each, most of them in the binary-to-thermometer decoder and the 30-transistor coarse cells) and a full driver on each DQS pad. With about 4,600 PSP transistors, ngspice spent about 49 ms per Newton iteration loading devices, whether they switched or not, and the 156 ns lane deck took 2,708 s of one core (15,406 time points, 57,967 iterations). The operating point alone needed dynamic gmin stepping and about 150 s.

## Fix

The delay line was redrawn as NAND turn-around cells of 18 transistors, and the strobe and the divider-reset enable now share one decoder in `delay_line_pair` (828 transistors for both chains). The DQS pads carry only their four pull-up legs and the ESD clamps (`dqs_termination`), since they never drive. The transient runs with a 20 ps maximum step and KLU, and writes its raw points rather than interpolating them.
