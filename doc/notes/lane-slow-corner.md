# Lane: read words lost at the slow corner

## What was seen

The whole lane at ss (1.14 V, 105 °C) ran to its end, and its write burst and strobe path worked: the gated strobe made 73 rising edges and strobe/4 toggled 19 times in the read burst. The deser4 outputs did not follow the data: e0, e1 and e2 never changed, e3 changed five times, and o0 to o2 changed once. The lane script stops with "deser4 output e0 never changed during the read burst" and prints no figures at ss. The same decks at tt and ff read 144 bits with no error.

## Cause

The strobe phases. The delay line's last stage could not drive both phase buffers through a full swing at ss, and the complement, made by an inverter and an always-on pass gate, stayed between about 0.3 and 1.1 V. The odd StrongARM, clocked by the complement, then never reset, which is why its output stayed high, and the even deser4, clocked by the same complement, loaded on few of its edges. The strobe bench reproduces the first part at ss (complement 0.46 to 1.11 V, odd StrongARM outputs never above 0.10 V during reset, odd_q stuck at 1); see strobe-phases.md. The same bench showed the first strobe edge of a burst 64 ps late at ss, which the same weak stage explains (strobe-first-edge.md).

## Fix

The leaf cell `strobe_phases` restores the line's output with one inverter and makes both phases from it by paths of equal delay, and the DQS receiver's first inverter was recentred for the duty cycle (strobe-duty-cycle.md). On the strobe bench (schematic) both phases now reach both rails at every corner and code (every low level at or below −0.01 V, every high level at or above VDD), the true phase is high for 47.7% to 52.2% of a period, and both StrongARMs reset, at ss, tt and ff and at delay codes 0, 128 and 255. The whole lane at ss with the new cells (`benches/lane/lane.py --corner ss`, schematic, run by hand before the CI run) compared 128 write bits and 128 read bits with no error, with a read eye of 361 mV and 0.87 UI at the slicer input, so the slow-corner rows are met.
