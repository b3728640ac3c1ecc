# Lane gate setup run with the byte's distribution buffer

## What was seen

The lane at ss stopped in its gate timing run with "gate setup: no whole first pulse with a lead
of 150 ps" once the gate drove the byte's distribution buffer instead of one coarse cell
(`signoff sim signoff/mulstro.toml lane --corner ss`, drawn cells extracted).

## Cause

The run's copies of the gate still drove a coarse cell, and the enable a coarse cell, where the
strobe path now has the distribution buffer (4/8 µm input) on both. With that load the gate's
output at ss lags the strobe by about 100 ps, so a first pulse behind an enable that leads by
150 ps rose 52 ps late and came to 89% of the width of the third, under the 90% that the run
asks. The run's grid of leads stopped at 150 ps.

## Fix

The gate copies and the enable now drive `strobe_distribution`, as in the strobe path, and the
grid of leads runs to 250 ps. The setup time at ss is 150 ps in the run that followed.
