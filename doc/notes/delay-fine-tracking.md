# Delay fine stage: range does not track the coarse step

The fine range must stay between 0.85 and 0.95 of a coarse step at every corner, so that the boundary step (code 7 to 8, 15 to 16) stays positive. The switched loads are gate capacitors of minimum length, like the loads in the coarse chain, so that both scale alike. With the present loads the fine range is about 1.0 of a coarse step at tt and ff and 0.88 at ss.

The boundary steps measured were -0.1 ps (7 to 8) and -1.6 ps (127 to 128) at tt, -2.7, -2.1 and -24 ps (7 to 8, 15 to 16, 247 to 248) at ff, and +18 and +1 ps at ss. The delay is therefore not monotonic at tt and ff. The coarse step also shrinks along the line at ff (85 ps for the first cell, 79 ps on average), which makes the last boundary the worst.

The first cure is smaller switched loads (about 0.6 of the present ones) to bring ff below 0.95, but the boundary step at ss then grows to about 60 ps, above the 25 ps limit. A fine stage that tracks within the window needs its load driven by a copy of the coarse return stage rather than by a plain inverter, so that the stack and junction loading of the coarse path appear in the fine path as well.

The redesign made the fine stage out of the coarse NAND, with binary switched loads that are NMOS and PMOS gates behind transmission gates, so the fine range now follows the coarse step. Against the mean coarse step the fine range is about 0.92 at tt, 0.87 at ss and 0.93 at ff, and every boundary step in the sweeps is positive. At ff the half cell's step (about 49 ps) and the rest of a double cell's step (about 43 ps) still differ, so against the shorter step the share reaches 0.98 and the boundary step at 15 to 16 is only 0.9 ps (see delay-half-cell-match.md).

## Wire corner

The stepped bench on a running strobe (with the restoring buffer as the load) showed that the share still moved with the corner: with gate loads behind the transmission gates it was about 0.89 of the coarse step at ss and 0.99 at ff. The coarse step carries the wire loads of the chain, which are 10% heavier at ss (cap wcs) and 10% lighter at ff (cap bcs), while gate and junction loads do not follow the wire corner. Gate loads, NAND loads with switching outputs and wider switches all kept or worsened the spread.

The switched load is now the far side of a 0.25 µm transmission gate (its channel and junctions) and a metal finger of 0.2 fF a unit, with no gate capacitors. The finger follows the wire corner and the junctions follow the gates, so on a short line with the selects tied the share is 0.92 at ss, 0.93 at ff and 0.95 at tt.

On the whole line the share over every coarse step is 0.871 to 0.929 at ss, but 0.781 to 0.949 at ff and 0.883 to 0.954 at tt (codes 0 to 63). Two effects remain. The half step is about 1.3 ps longer than half a double cell at ff, so the coarse steps alternate by about 3 ps. The coarse steps also vary by about 2 ps from cell to cell in a way that follows no position, which would fit a forward edge and a return edge meeting in the same cell (this was not probed): the forward input kicks the static turn gate output through its gate-drain capacitance, and that output is held only by a minimum PMOS and feeds the return NAND. Every boundary step stays positive (at least 2.2 ps at ff, 2.9 ps at tt, 6.8 ps at ss), but the window is not met at ff and tt. A stronger hold on the turn gate output of a passing cell and a lighter half-cell load at ff are the next candidates; neither was tried.
