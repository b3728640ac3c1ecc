# Model's strobe block run: operating point at ff

## What was seen

With the drawn cells extracted, the settling window in the decoder and the byte's distribution
buffer in the strobe path, the lane's block run of the strobe path at ff failed with "Transient
op failed, timestep too small", at the DQS pair's ESD diodes (`signoff sim signoff/mulstro.toml
lane --corner ff`).

## Cause

The model runs the strobe bench's deck without gmin stepping, which took most of its CPU time,
and source stepping alone no longer found the operating point of the larger deck at −40 °C.

## Fix

The model adds `rshunt=1e12` to that deck's options, as the lane's decks carry a shunt. The ff
block run then converged. The shunt was not compared with a run without it, because none
converged.
