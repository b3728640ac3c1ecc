# Delay selects: lost strobe pulse at the slow corner on a half-cell step

## What was seen

The stepped delay bench at ss (1.14 V, 105 °C) lost one whole strobe pulse when the code stepped from 7 to 8 on a running 1 GHz strobe, so every later edge was paired with the wrong input edge and the delay seemed to grow by 1 ns. The glitch testbench had passed at tt only. Probing the half cell showed r0 rising for 500 ps while its turn gate output fell only to 0.63 V and the return output stayed low.

## Cause

The turn select falls slowly through its long foot NMOS, and the pass select was that node inverted by an inverter with a raised threshold. A PMOS pull-up cannot switch before its input falls below VDD minus the PMOS threshold, which at ss is about 0.55 V. Between about 0.65 V and 0.5 V on the falling turn select, the turn NAND was already too weak to pull its output through the gate threshold while the pass select was still low, so neither path carried the pulse.

## Fix

Each coarse cell and the half cell now get their selects from the leaf cell delay_select. Its pass output is the same high-threshold inverter, but the cell's turn input is no longer the slow select itself. It comes from a second inverter with a lowered threshold (0.6 µm NMOS against a 0.15/0.4 µm PMOS) followed by a plain inverter. The turn select therefore lets go only after the slow select has fallen about 0.15 V below the pass threshold, at tt, ss and ff alike, and it still rises at once on a step down while pass falls slowly. The step from 7 to 8 at ss then keeps every edge.

The first version of delay_select released turn through a weak long NMOS, as the old turn select did, and its foot NMOS in each select gate was 4 µm long. A coarse step at ss then took effect only about 5 ns after the code changed (the overlap held the rising edges about 190 ps early in the meantime), which is more than half of a vote word. With a 0.3 µm NMOS in the release inverter and a 2 µm foot, the step from 0x6F to 0x70 at ss settles within about 3 ns.
