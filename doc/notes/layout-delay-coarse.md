# Drawn coarse cell: step too long at the slow corner

`layout/delay_coarse.tcl` paints the coarse cell's five gates side by side (next, forward, turned, back_out, returned), NMOS below and PMOS above, without the kit's generators. next and forward are inverters with one 0.5 µm NMOS finger and two 0.44 µm PMOS fingers. Each NAND's NMOS strip runs vss, B, mid, A, out, A, mid, B, vss, so it holds two stacks of 0.5 µm fingers whose mid nodes are bare diffusion between two gates, with no contact and no wire. Neighbouring strips share their end contacts. The two A gates of each gate join on a poly bar under the NMOS, and the B gates of turned, back_out and returned join on a bar over the PMOS. turned's PMOS strip begins with a vdd contact that forward's strip shares, so its two drains join the output over the gap between the rows. The links between gates run in Metal2 and stay clear of the Metal1 of the node they drive, because coupling between a gate's input and its output counts twice. Every port is labelled on Metal1.

The schematic draws the two stacks of each NAND as they are drawn (MTNA and MTNA2 with t_mid and t_mid2, for example), so LVS matches them device for device.

## Design failure

The architecture's budget is a coarse step of at most 120 ps at ss, extracted (the step for one coarse code LSB, code to code+8 with the fine bits at 0), and 230 ps at ss for cell 0 and the half cell at code 0. The first drawn cell, with the generator's devices and its stack mid nodes contacted and joined in Metal2, stepped 144.9 ps (code 0 to 8) and 138.8 ps (code 8 to 16) at ss with 9.8 fF of wiring. The first recorded attempt at the budget ended at 143.0 / 154.0 ps.

The second attempt meets the step budget: the present cell steps 103.4 and 111.5 ps at ss. Cell 0 and the half cell at code 0 take 247.6 ps at ss, which is 18 ps over their budget.

## Attempts

Every figure below comes from a stepped sweep of the whole line, codes 0 to 16 (`benches/delay/delay.py CORNER --first 0 --last 16 --wrapped FOLDER`), where FOLDER holds the wrapped leaf netlists with `build/extracted/delay_coarse.spice` from `signoff extract signoff/delay_cells.toml delay_coarse` in place of the coarse cell's schematic. The fine stage and the decoder are their schematics. The rows marked "netlist edit" change only the extracted netlist, so nothing was drawn for them. A width factor scales w, ad, as, pd and ps of every device except the 0.15 µm select PMOS. Steps are code 0 to 8 / code 8 to 16 at ss, and the edge skew is the largest difference between the rising and falling edge's delay over codes 0 to 16.

First attempt:

| Version | Steps at ss (ps) | Wiring (fF) | Area (µm²) |
|---|---|---|---|
| First drawn cell, mid nodes contacted | 144.9 / 138.8 | 9.8 | 34.9 |
| One 0.4 µm NMOS and one 0.35 µm PMOS finger, one strip per stack | 176.4 / 139.4 | 5.3 | 30.1 |
| Two strips per device, joined at the mid node, drains split | 168.3 / 137.0 | 6.1 | 35.5 |
| The same, wiring removed (netlist edit) | 94.6 / 102.1 | 0 | |
| The same, every width 1.5 times (netlist edit) | 160.3 / 133.5 | 6.1 | |
| Two stacks of 0.2 µm fingers, links in Metal2 | 143.0 / 154.0 | 8.0 | 38.2 |
| The same, wiring removed (netlist edit) | 87.3 / 99.4 | 0 | |
| The same, wiring halved (netlist edit) | 114.7 / 127.1 | 4.0 | |
| The same, every width but the 0.15 µm selects 1.5 times (netlist edit) | 137.9 / 144.5 | 8.0 | |
| The same, no wiring on turned (netlist edit) | 179.4 / 103.0 | 6.3 | |
| The same, no wiring on returned (netlist edit) | 106.4 / 152.2 | 6.7 | |
| The same, turned and back_out 1.5 times (netlist edit) | 163.6 / 138.2 | 8.0 | |
| The same, next and back_out 1.5 times (netlist edit) | 132.0 / 154.8 | 8.0 | |

Second attempt:

| Version | Steps at ss (ps) | Edge skew (ps) | Wiring (fF) | Area (µm²) |
|---|---|---|---|---|
| Links kept off the driven node's Metal1 (commit 1199f2b) | 137.8 / 151.5 | 9.9 | 7.9 | 38.2 |
| The same, forward pair as inverters with two 0.2 µm NMOS fingers (netlist edit) | 104.9 / 153.4 | 34.2 | 7.9 | |
| The same with two 0.15 µm NMOS fingers (netlist edit) | 95.8 / 155.0 | 32.9 | 7.9 | |
| The same with one 0.2 µm NMOS finger (netlist edit) | 129.3 / 147.0 | −7.4 | 7.9 | |
| The same, select NMOS 0.4 µm (netlist edit) | 130.4 / 141.3 | −37.7 | 7.9 | |
| Forward pair drawn as inverters, turned's PMOS split (commit f4e51ba) | 139.0 / 146.6 | −8.1 | 7.45 | 33.7 |
| The same, width factor 1.5 (netlist edit) | 130.3 / 139.6 | −11.9 | 7.45 | |
| The same, width factor 2 (netlist edit) | 117.4 / 126.8 | −15.6 | 7.45 | |
| The same, width factor 2 and turned 3 (netlist edit) | 141.0 / 110.0 | −21.6 | 7.45 | |
| The same, width factor 2.5 (netlist edit) | 107.6 / 118.9 | −17.9 | 7.45 | |
| The same, width factor 3 (netlist edit) | 101.2 / 112.4 | −19.7 | 7.45 | |
| Drawn with 0.5 µm NMOS and 0.44 µm PMOS fingers (present, commit b846c2c) | 103.4 / 111.5 | −18.8 | 7.6 | 39.8 |
| The same, turned and back_out 1.3 times (netlist edit) | 120.0 / 95.8 | −23.8 | 7.6 | |

Rerouting the links gained little, because most of each node's wiring is its own poly. By Magic's extraction coefficients a minimum poly line over field carries about 0.1 fF per µm, so two gate lines across the gap between the rows, a bar and a contact head come to about 0.4 fF per input before any link is drawn. The heaviest nodes of the present cell are still turned (1.6 fF), in (1.3 fF) and returned (1.2 fF).

Inverters for the forward pair shorten the half cell's step, which is mostly its forward pair. With two NMOS fingers they fall much faster than they rise, and the edge skew over codes 0 to 16 rose from 9.9 to 34.2 ps, so they have one NMOS finger, which keeps the skew near that of the NAND cell.

Wider devices dilute the fixed wiring, and the 2.5 times width is where both steps first meet 120 ps with some margin. Its cost is area (39.8 against 33.7 µm²), 2.5 times the load on the line's input and on every node between cells, more switched charge, and a larger edge skew (−18.8 against −8.1 ps at ss). Going on to 3 times gains only about 6 ps more (netlist edit).

The two steps are set by turned against the rest of the cell. The half cell's step (code 0 to 8) is its passing path less its turning path, and the step from code 8 to 16 is close to the delay of turned and back_out, so wiring or drive on turned moves the two steps in opposite directions, while wiring on returned lengthens only the first. On the present cell the second step is 8 ps longer. Sizing turned and back_out by 1.3 overshoots to 120.0 / 95.8 ps and cuts 24 ps off the line's delay at code 0, so by interpolation about 1.1 would balance the two steps near 107 ps and take about 10 ps off cell 0 and the half cell. That needs NAND strips of their own width, which the present script does not draw.

Widening the select NMOS (the lower device of turned and returned, whose gate is static) speeds the falling edge alone and made the edge skew −38 ps, so the selects keep the strip's width.

## Present cell at every corner

Steps come from the same sweep on the present extracted cell (commit b846c2c, run folders `build/runs/v6_tt`, `v6_ss` and `v6_ff`). The delay at code 0 is from the line's input to the half cell's output (cell 0 and the half cell, turning), from the same deck cut at 10.4 ns, mean of the rising and falling edges after 5 ns.

| Figure | tt | ss | ff | Budget |
|---|---|---|---|---|
| Step, code 0 to 8 (ps) | 72.9 | 103.4 | 52.2 | at most 120 at ss, at least 34 at ff |
| Step, code 8 to 16 (ps) | 76.9 | 111.5 | 56.1 | at most 120 at ss, at least 34 at ff |
| Cell 0 and the half cell at code 0, turning (ps) | 176.9 | 247.6 | 129.3 | 230 at ss |
| Whole line at code 0 (ps) | 386.2 | 569.2 | 270.6 | |
| Edge skew, codes 0 to 16 (ps) | −11.9 | −18.8 | −7.2 | |
| Boundary steps 7 to 8 / 15 to 16 with the present fine stage (ps) | 13.1 / 17.6 | 14.6 / 22.5 | 12.2 / 16.2 | 1 to 22 |

The cell is 39.8 µm² with 7.6 fF of wiring (`signoff run signoff/delay_cells.toml`, pex). It is DRC clean in the kit's KLayout deck and matches its schematic, and the open-source fault (`tests/faults/delay_coarse_open_source.patch`) is caught by LVS. The previous cell gave 335.4 ps for cell 0 and the half cell at ss, so the code-0 delay fell by 88 ps but is still over its budget. The fine stage was sized against the previous cells, so its share of the new step (0.80 to 0.86 at ss) and the boundary step from 15 to 16 at ss (22.5 ps) follow from that sizing, not from this cell.

## Schematic

LVS needs the schematic to hold each NAND's two NMOS stacks apart, each with its own mid node. The kit's model then gives each stacked device its own source and drain, where the layout shares the output drain between the two stacks, so the schematic is slower than the extracted cell without wiring. On the schematic of the first attempt (0.2 µm fingers, no wiring, the kit's junction estimates) the same sweep at ss gave 107.8 / 113.2 ps and 577.7 ps at code 0. The present schematic gave 94.9 / 110.6 ps, 564.1 ps at code 0 and an edge skew of −26.1 ps in the same sweep at ss (run folder `build/runs/sch6_ss`). The slice's benches, which simulate this schematic, were not rerun.

## Forward pair

The forward pair is two inverters. A tied-high series NMOS kept the forward pair as slow as the return pair, so that the half cell added half a double cell, but it only added delay and input load. With inverters the two steps at ss are 103.4 and 111.5 ps, 8 ps apart, against 11 ps apart for the last cell with tied-high NANDs.
