# Drawn coarse cell: finger widths, device placement and rule fixes

`layout/delay_coarse.tcl` draws the five NANDs of the coarse cell side by side in signal order (next, forward, turned, back_out, returned), PMOS above and NMOS below, with one poly line per gate shared by both rows. The first versions failed in five ways.

| Failure | Cause | Fix |
|---|---|---|
| LVS: PMOS widths 2.9% over | The schematic's 0.35 µm over two fingers is 0.175 µm a finger. Magic's generator centres each finger and rounds its half width up to the 5 nm grid, so it drew 0.18 µm, outside the 1% that LVS allows. | The script trims 5 nm off the bottom edge of each 0.175 µm finger and leaves the contacts as drawn. |
| Every device at the origin | `sg13g2::mos_draw` resets the box before it draws. | The cell is built 20 µm to the right, each new device is moved into place, and the whole cell is shifted back before the GDS is written. |
| M1.d, 15 errors | The Metal1 pads under the mid-node vias were 0.26 × 0.29 µm, under the 0.09 µm² minimum area. | Pads of 0.31 × 0.30 µm. |
| Gat.b, 10 errors | A poly contact head between two fingers of one input left 0.07 µm notches. | Poly fills the gap from finger to finger over the full head height. |
| Cell 41.9 µm² | A tap strip under the vdd rail, pushed up by the 0.30 µm pSD spacing to the PMOS gates. | NWell taps sit in the PMOS-free columns of the forward pair, and the pass, turn and vdd-tie contacts between their own fingers: 34.9 µm². |

The extracted cell carries 0.3 to 1.2 fF of wiring on each signal node (9.8 fF in all), which makes it about 45% slower than its schematic, whose nodes inside the cell had no estimated wire load. See the note on the drawn fine stage's share for what that did to the fine stage.
