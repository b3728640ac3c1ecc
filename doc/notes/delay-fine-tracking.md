# Delay fine stage: range does not track the coarse step

The fine range must stay between 0.85 and 0.95 of a coarse step at every corner, so that the boundary step (code 7 to 8, 15 to 16) stays positive. The switched loads are gate capacitors of minimum length, like the loads in the coarse chain, so that both scale alike. With the present loads the fine range is about 1.0 of a coarse step at tt and ff and 0.88 at ss.

The boundary steps measured were -0.1 ps (7 to 8) and -1.6 ps (127 to 128) at tt, -2.7, -2.1 and -24 ps (7 to 8, 15 to 16, 247 to 248) at ff, and +18 and +1 ps at ss. The delay is therefore not monotonic at tt and ff. The coarse step also shrinks along the line at ff (85 ps for the first cell, 79 ps on average), which makes the last boundary the worst.

The first cure is smaller switched loads (about 0.6 of the present ones) to bring ff below 0.95, but the boundary step at ss then grows to about 60 ps, above the 25 ps limit. A fine stage that tracks within the window needs its load driven by a copy of the coarse return stage rather than by a plain inverter, so that the stack and junction loading of the coarse path appear in the fine path as well.

The redesign made the fine stage out of the coarse NAND, with binary switched loads that are NMOS and PMOS gates behind transmission gates, so the fine range now follows the coarse step. Against the mean coarse step the fine range is about 0.92 at tt, 0.87 at ss and 0.93 at ff, and every boundary step in the sweeps is positive. At ff the half cell's step (about 49 ps) and the rest of a double cell's step (about 43 ps) still differ, so against the shorter step the share reaches 0.98 and the boundary step at 15 to 16 is only 0.9 ps (see delay-half-cell-match.md).
