# Drawn coarse cell: step too long at the slow corner

`layout/delay_coarse.tcl` paints the five NANDs of the coarse cell side by side on a 2.28 µm pitch (next, forward, turned, back_out, returned), NMOS below and PMOS above, without the kit's generators. Each NAND's NMOS strip runs vss, B, mid, A, out, A, mid, B, vss, so it holds two stacks of 0.2 µm fingers whose mid nodes are bare diffusion between two gates, with no contact and no wire. The strip shares its vss contacts with its neighbours. The PMOS drains sit on the same column as the NMOS drain, so each output is one straight Metal1 line. The two A gates of a NAND join on a poly bar under the NMOS with their contact in the middle, and the B gates of turned, back_out and returned join on a bar over the PMOS. The links between NANDs (forward, in, turned, returned) run in Metal2. Every port is labelled on Metal1.

The schematic draws the two stacks of each NAND as they are drawn (MF1NA and MF1NA2 with f1_mid and f1_mid2, for example), so LVS matches them device for device.

## Design failure

The specification's budget is a coarse step of at most 120 ps at ss, extracted (the step for one coarse code LSB, code to code+8 with the fine bits at 0). The first drawn cell, with the generator's devices and its stack mid nodes contacted and joined in Metal2, stepped 144.9 ps (code 0 to 8) and 138.8 ps (code 8 to 16) at ss with 9.8 fF of wiring. The same cell with its wiring removed from the netlist steps 85 to 97 ps, so the wiring, not the devices, breaks the budget.

The redraw did not meet the budget. The present cell steps 143.0 and 154.0 ps at ss.

## Attempts

Every figure below comes from a stepped sweep of the whole line, codes 0 to 16 (`benches/delay/delay.py CORNER --first 0 --last 16 --wrapped FOLDER`), where FOLDER holds the wrapped leaf netlists with `build/extracted/delay_coarse.spice` from `signoff extract signoff/delay_cells.toml delay_coarse` in place of the coarse cell's schematic. The fine stage and the decoder are their schematics. The rows marked "netlist edit" change only the extracted netlist, so nothing was drawn for them. Steps are code 0 to 8 / code 8 to 16 at ss.

| Version | Steps at ss (ps) | Wiring (fF) | Area (µm²) |
|---|---|---|---|
| First drawn cell, mid nodes contacted | 144.9 / 138.8 | 9.8 | 34.9 |
| One 0.4 µm NMOS and one 0.35 µm PMOS finger, one strip per stack | 176.4 / 139.4 | 5.3 | 30.1 |
| Two strips per device, joined at the mid node, drains split | 168.3 / 137.0 | 6.1 | 35.5 |
| The same, wiring removed (netlist edit) | 94.6 / 102.1 | 0 | |
| The same, every width 1.5 times (netlist edit) | 160.3 / 133.5 | 6.1 | |
| Two stacks of 0.2 µm fingers, links in Metal2 (present) | 143.0 / 154.0 | 8.0 | 38.2 |
| The same, wiring removed (netlist edit) | 87.3 / 99.4 | 0 | |
| The same, wiring halved (netlist edit) | 114.7 / 127.1 | 4.0 | |
| The same, every width but the 0.15 µm selects 1.5 times (netlist edit) | 137.9 / 144.5 | 8.0 | |

The single-finger version lost its gain to the devices. At ss and 27 °C with 1.14 V on gate and drain (kit models, a DC run by hand), one 0.4 µm NMOS finger drives 101.8 µA against 115.7 µA for two 0.2 µm fingers, and one 0.35 µm PMOS finger 49.9 µA against 58.6 µA for two 0.175 µm fingers. Narrow fingers are worth 14 to 17% of drive here. The two-strip version kept the narrow fingers, but its split drains doubled the output junctions, which cost as much as the wiring saved. The present version has the first cell's small shared drains (87 to 99 ps with no wiring), but its signal nodes carry more wiring than the first cell's (6.8 fF against 6.1 fF, the mid nodes aside): each input drives two poly gate lines, the A bar sits under the NMOS, and the links run up to 3.9 µm in Metal2. The heaviest node is turned (1.7 fF), then returned (1.3 fF) and in (1.3 fF).

Removing the mid nodes' 4 fF alone buys little, because a mid node is charged only through its upper device. Halving every wire gives 115 to 127 ps, and upsizing every device by half buys about 10 ps, so the budget needs the signal nodes at about 0.5 fF each. That needs a denser cell than this one, with one gate line per input crossing both fingers of a device and the links kept in Metal1 beside the outputs.

## Present cell at every corner

Steps come from the same sweep on the present extracted cell. The delay at code 0 is from the line's input to the half cell's output (cell 0 and the half cell, turning), from the same deck cut at 10.4 ns, mean of the rising and falling edges after 5 ns.

| Figure | tt | ss | ff |
|---|---|---|---|
| Step, code 0 to 8 (ps) | 92.5 | 143.0 | 62.8 |
| Step, code 8 to 16 (ps) | 98.5 | 154.0 | 65.2 |
| Cell 0 and the half cell at code 0, turning (ps) | 220.1 | 335.4 | 151.5 |

The budget for cell 0 and the half cell at code 0 is 230 ps at ss. The first drawn cell gave 307.1 ps there. Both steps and this delay are over their budgets. The fine stage, sized against the first drawn cell, does not match these steps.

## Tied-high NANDs

The forward NANDs keep their second NMOS tied to vdd. The half cell's step is its forward pair, and the double cell's step is its forward and return pairs together, so the half cell adds half a double cell only while the forward pair matches the return pair. On the present cell the forward pair is already the faster (143.0 against 154.0 ps at ss), and an inverter would shorten it further and spread the two steps that the fine stage must track.
