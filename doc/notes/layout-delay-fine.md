# Drawn fine stage: odd finger widths and coupling to mid

`layout/delay_fine.tcl` places NAND B and NAND A side by side on a shared vss end, the switches as mirrored single fingers so that each load end is a strip end, and each code inverter beside its own switches. mid runs on Metal3 with Metal2 drops. The load capacitors are PMOS gates in a row above the vdd rail, each weight over its own switches, with their sources and drains strapped down to the rail. A Metal2 line per weight runs from the capacitors' gate bar across the rail to the Metal1 strap that joins the switches' load ends.

| Failure | Cause | Fix |
|---|---|---|
| Every device at the origin | The generator always draws at the origin. | Each device is drawn in a scratch cell, placed as an instance and flattened. |
| LVS: finger widths off by 2.9% | MBPA (0.175 µm a finger) and MAPA (0.225 µm) cannot be centred on the 5 nm grid, and Magic drew 0.18 µm. | The script draws 0.17 and 0.22 µm and paints a 5 nm pdiff strip along one edge; the poly end cap of MBPA then fell short (Gat.c) and was extended. |
| Loads coupled to mid by 0.4 to 0.95 fF | Magic's same-layer coupling falls slowly with spacing (Metal1 beside Metal1: 80, 46, 30 and 15 aF/µm at 0.41, 0.67, 1.0 and 2.0 µm, against 4 to 8 aF/µm from Metal1 to Metal2). A load coupled to mid adds less delay than one to ground. | mid is kept off Metal1 wherever it runs beside a finger. |
| 0.3 fF from in to mid | The in poly contact sat beside the mid strap. | It was moved above MAPA (0.08 fF). |
| 2.1 fF more on mid | Two Metal2 buses outside the rows. | One Metal3 bus with Metal2 drops. |
| Metal2 spacing error at the load bars | The weight-4 bar sat 0.105 µm from mid's via pads. | The weight-4 join is Metal1. |
| M1.d and Gat.b at the capacitor gate bars | The poly contact's Metal1 pad (0.04 µm²) was under the minimum area, and a 0.13 µm bar left notches beside the 0.3 µm contact pad. | A 0.40 by 0.24 µm Metal1 pad on each contact, and bars as high as the pad. |
| M1.b at the capacitor gate bars, 0.15 µm fingers | With narrower fingers the bar's Metal1 pad came within 0.18 µm of the source and drain straps. | The bar sits 0.40 µm beyond the diffusion instead of 0.30 µm. |
| NW.e, Gat.b, M1.e, M1.d | Well taps too close to the well edge, poly notches beside contact pads, stack links too close to the rail, islands under vias below the minimum area. | Taps 0.30 µm in from the edge, poly fill beside the pads, links 0.22 µm from the rail, larger islands. |

The extracted wiring keeps plain capacitors, which the kit's capacitance corners do not scale, so in extracted runs the wires stay at their typical values at every corner. The loads themselves are now devices, which follow the MOS corner.
