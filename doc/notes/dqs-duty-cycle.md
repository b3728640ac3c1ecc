# DQS receiver: duty cycle moves with swing and corner

## Cause

The receiver's amplifier output rises through its PMOS mirror and falls through the input device, so a rising strobe edge lags more than a falling one as the overdrive drops or the devices slow down. The first inverter is sized to balance this at nominal swing at tt. The high time minus the low time at the receiver output is -2 ps at tt with 0.62 V differential peak and 60 ps edges, but -19 ps at tt with 0.4 V peak and 150 ps edges, and -27 ps and -35 ps at ss. The gate adds about +12 ps, so the gated strobe is within ±19 ps in all six runs.

## Fix

None is adopted yet, because the target at tt is met. If the slow-corner budget for duty-cycle error needs more margin, you can use two amplifiers with crossed inputs whose inverters are tied by a weak cross-coupled pair. That variant gave -6 ps at tt and -20 ps at ss at nominal swing, and -15 ps at tt with reduced swing, but it costs 30 ps of delay and 1.6 times the static current.
