# Lane: gate opened late after the first strobe probe

## Cause

The lane script placed the gate enable from the strobe probe's first falling edge of `rx_out` after the read started, expecting the static-low preamble to pull it down. The DQS receiver's output already idles low while both pads sit at VDDQ, so the first falling edge found was the end of the toggling preamble cycle, 1.5 ns later. The gate would then have opened after the first data bits.

## Fix

The probe now times the path from the DRAM's first rising DQS edge to the first rising edge of `rx_out`, which exists whatever the idle level, and the gate opens half a strobe cycle after the static-low preamble reaches the gate by that path delay.
