# Channel impedance and delay hold only near 1 GHz

Cause: 5 dB at 1 GHz over 73 mm makes a line with a Q of about 2. Causality ties that loss to a large
internal inductance in the skin branches and to a capacitance that falls with frequency in the
dielectric branches, so a line whose external inductance and capacitance were taken straight from
40 ohm and 5.6 ps/mm would be well above 40 ohm and slower than 0.6c at the signalling frequencies.

Fix: the external inductance and the high-frequency capacitance of each part are trimmed so that the
line has 224 pH/mm and 140 fF/mm at 1 GHz. You should still expect the trace to look like 54 ohm and
8.6 ps/mm at 100 MHz and 38 ohm and 4.2 ps/mm at 10 GHz. This shows up as a slow tail in the step
response (50% at 460 ps, 90% only after 1.6 ns) and belongs to the channel, not to the ladder.
