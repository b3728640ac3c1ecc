# Drawn fine stage: range lost against the drawn coarse cell

With both cells drawn and extracted, the fine stage covered less than half of a coarse step. The drawn coarse cell carries 0.3 to 1.2 fF of wiring on each of its nodes, which its schematic did not have, so a half step grew from 65 to 94 ps at tt. The first drawn fine stage lost range as well: Magic gives each load finger 29 to 38% of its wiring as coupling to mid, which adds less delay than the same capacitance to ground, and its drawn junctions are smaller than the schematic's estimates. The share (the fine range over the coarse step that follows it, codes 0 to 16, stepped sweep on the whole line) fell from about 0.9 to 0.43 to 0.49.

## Attempts

Shares are given at code 0 and code 8. The first five rows are edits of the extracted netlist, so no area was drawn for them. "Stepped" is the bench's stepped sweep, and "tied" gives each code its own line with the code tied.

| Change | tt | ss | ff |
|---|---|---|---|
| As first drawn (stepped) | 0.456 / 0.487 | 0.432 / 0.446 | 0.446 / 0.486 |
| First NAND at half strength | 0.812 / 0.868 | 0.478 / 0.521, erratic | 0.834 / 0.904 |
| Load gates twice as wide | 0.826 / 0.878 | 0.644 / 0.687, erratic | 0.815 / 0.882 |
| 0.5, 1 and 2 fF more wire on the loads (tied) | | 0.694 / 0.730 | |
| Twice as wide, weights 1 and 2 moved to the output node (tied) | 0.935 / 0.990 | 0.687 / 0.722 | 0.942 / 1.020 |
| Two present stages in series (tied) | 0.847 / 0.897 | 0.807 / 0.842 | 0.824 / 0.893 |
| Two halves drawn, 0.26 µm load gates (stepped) | 0.898 / 0.959 | 0.820 / 0.869 | 0.878 / 0.952 |

A single loaded node cannot carry the range at ss. With about 130 ps of range on mid, the node does not finish its swing within the 500 ps half period at 105 °C (it peaked at 0.96 V of 1.14 V in one run), so the next edge starts from a partial level and one edge direction loses almost all of its range. Spreading the range over two loaded nodes in series keeps each swing complete. The stage is now two identical halves, each the former stage with its own binary loads and code inverters, joined by the net link.

The heavier single-node loads also showed a hazard of the stepped sweep itself: at ss, where a code's delay is near 750 to 800 ps, the edge that is in the fine stage when the code changes can still be counted for the old code, which read as negative steps. The tied runs did not show them.

## Load ends

The two-half stage still sat 8 to 9% lower at ss than at tt and ff, and its share at code 8 sat 6 to 8% above its share at code 0 at every corner. Edits of the extracted netlist moved every corner by about the same fraction: more junction on the load ends, wider load gates, a wider PMOS or more wire to vss all raised ss no more than tt and ff, so the window cannot be met from the fine stage alone. The spread between codes 0 and 8, and between the boundaries at codes 239 and 247, comes from the coarse line.

The drawn bench figures below were run by hand before the bench's selects came from the line's own decoder gates.

| Drawn variant (extra diffusion on every load end) | tt | ss | ff | Drawn bench step at tt, ss, ff |
|---|---|---|---|---|
| none | 0.898 / 0.959 | 0.820 / 0.869 | 0.878 / 0.952 | 12.3, 27.6, 8.3 ps |
| 0.04 µm | 0.924 / 0.990 | 0.843 / 0.894 | 0.899 / 0.976 | 12.7, 24.1, 8.5 ps |
| 0.06 µm | 0.936 / 1.005 | 0.855 / 0.907 | 0.910 / 0.988 | 12.8, 22.3, 8.6 ps |
| 0.08 µm | 0.949 / 1.020 | 0.867 / 0.919 | 0.920 / 1.000 | 13.0, 20.5, 8.7 ps |

The 0.04 µm variant meets the drawn cells' row at every corner with every boundary step positive on the whole line's codes 0 to 16, but its bench shows a boundary step of -1.8 ps at tt and -2.0 ps at ff at code 239. It is 120.5 µm² with 32.9 fF of wiring, 21 fF of which is the static code lines that cross the cell.

## Not adopted

The two-half stage is not in the slice. It adds 140 ps at tt, 214 ps at ss and 94 ps at ff to the line's delay at code 0, and with it the transistor lane at ss loses the first bits of a read (see the note on the first read bit with the drawn line). Its schematic also cannot run against the coarse cell's schematic, where its range is 1.3 times a coarse step and every boundary step is negative. The slice therefore keeps the fine stage's schematic with its estimated wire loads, and the drawn single-loaded-node stage is the one in `layout/delay_fine.tcl`. That keeps the slice's benches on the schematic. LVS refuses the schematic's estimated wire loads (CF0 to CF2) as ideal elements, so LVS of the fine stage stays open in `signoff/pending` with the drawn cells' row.
