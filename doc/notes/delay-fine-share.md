# Delay fine stage: share of every coarse step

The fine range (delay at code c+7 less code c, c a multiple of 8) must lie between 0.85 and 0.95 of the coarse step that follows it (code c+8 less code c) for every coarse step, at tt, ss, ff and ss at -40 C, and every boundary step (7 to 8, 15 to 16, ...) must be positive. The fine range itself is steady, within about 1% from cell to cell at every corner. What moved the share out of the window was the coarse step, which was not the same for every turn point.

## Cause

A coarse step alternates between a half step (c3 switches the half cell) and a double-cell step less a half step (the turn point moves by one double cell and the half cell switches back). In delay_coarse the turn gate takes in on its upper NMOS. In a passing cell, turn is low and the turn gate's output (turned) is held high by a minimum PMOS only, and the edge on in couples into turned through the drain of that NMOS. turned feeds the return NAND, so the last passing cell before the turn point returns its edge a little late. The passing half cell carries the same delay, because its in is the edge that it returns. Going from turn point 0 to 1 adds this delay once, and every later turn-point step does not add it again, so:

- the half step carries the penalty at every turn point,
- the first double-cell step carries it too,
- every later double-cell step is short by the penalty.

With a 4 ps time step (see below), the penalty is about 4 ps at tt and 6 ps at ss -40 C. The double-cell steps after the first came out at 61.6 ps at tt against half steps of 64.8 ps, so the share reached 0.975 there (0.969 at ss -40 C, 0.980 at ff). A stronger hold PMOS on turned (0.35 µm, two fingers, against 0.15 µm) did not change the pattern, so the coupling through the NMOS drain matters more than the hold. This cause was inferred from the sweeps, and the node voltages were not probed.

## Candidate fix, not taken

With turn on the upper NMOS of the turn gate (MTNA) and in on the lower one (MTNB), the edge on in
couples into t_mid behind the off upper NMOS and reaches turned only through the PMOS. In hand
runs the penalty fell to about 2 ps at tt and 3 ps at ss -40 C, and the double-cell steps after
the first came within 3 ps of two half steps at every corner. The half cell has to keep in on the
upper NMOS, as a leaf of its own, because with in on the lower NMOS its own turn is slower and the
half step came out at 88.0 ps at ss -40 C against 92.6 to 93.0 ps (share 0.980 at a 4 ps step).

The candidate meets the window on codes 0 to 63 at a 4 ps step at all four corners, but over the
whole line at the bench's 20 ps step its share at ff is 0.736 to 0.903, below the present cells'
0.781 to 0.949, and the whole line was not run at 4 ps. It would also add a leaf cell that the
slice's cell list does not have. The cells therefore stay as they are, and the finding stays open
in `signoff/pending` (`review-delay-ratio`).

## Time step of the delay bench

The bench runs the transient with a 20 ps step, and ngspice takes no larger step than that, also through an edge. The output edges are then resolved by three or four points, and the crossing times carry errors of 1 to 3 ps that change from code to code. At ff that is several percent of a 46 ps coarse step. With the step set to 4 ps, the same netlists give half steps that agree within 0.5 ps, and double-cell steps after the first that agree within 1 ps. At a 20 ps step the delays at tied codes (fixed mode) agree with the stepped sweep within 0.5 ps, and a 2 ns strobe period moves them by at most 0.6 ps, so the scatter is numerical and not a settling effect or an interaction between edges. A fixed-mode run at a 2 ps step (ff, codes 0 to 56 in steps of 8) reproduced the coarse steps of the 4 ps stepped sweep within 0.1 ps. The same fixed run at 4 ps was still off by up to 4.5 ps, so check a new deck against a 2 ps run before you trust it. Judge the share with the stepped sweep at 4 ps or less. Each sweep of codes 0 to 63 then costs about 750 to 870 CPU seconds instead of 250 to 320, so the bench and the model's delay sweep still run at 20 ps.

## Results

Codes 0 to 63, stepped sweep with the restoring buffer as the load, run by hand on the schematic. The 4 ps rows ran the bench's functions with STEP set to 4p, and the 20 ps rows are the bench as it is. Before is the present design, after is the candidate.

| Figure | tt | ss | ff | ss -40 C |
|---|---|---|---|---|
| Share, before, 4 ps step | 0.894 to 0.975 | 0.874 to 0.936 | 0.900 to 0.980 | 0.906 to 0.969 |
| Share, after, 4 ps step | 0.906 to 0.936 | 0.865 to 0.921 | 0.901 to 0.935 | 0.898 to 0.931 |
| Smallest boundary step, before, 4 ps (ps) | 1.57 | 6.12 | 0.83 | 2.80 |
| Smallest boundary step, after, 4 ps (ps) | 4.10 | 7.64 | 2.82 | 6.43 |
| Largest step, after, 4 ps (ps) | 8.75 | 13.86 | 6.00 | 12.88 |
| Range of codes 0 to 63, after, 4 ps (ps) | 513 | 778 | 352 | 739 |
| Mean coarse step, after, 4 ps (ps) | 64.7 | 98.5 | 44.5 | 93.2 |
| Largest rise minus fall, before / after, 4 ps (ps) | -12.9 / -13.1 | 16.2 / -15.0 | -10.8 / -12.4 | -24.6 / -27.8 |
| Share, after, 20 ps step | 0.887 to 0.933 | 0.850 to 0.912 | 0.833 to 0.879 | 0.888 to 0.932 |
| Smallest boundary step, after, 20 ps (ps) | 4.28 | 8.54 | 5.53 | 6.28 |

With the candidate over the whole line (codes 0 to 255, 20 ps step) the range is 2094 ps at tt, 3159 ps at ss, 1472 ps at ff and 2986 ps at ss -40 C, the largest step 11.3, 15.7, 12.7 and 15.8 ps, and no boundary step is negative. Above code 63 the share leaves the window at tt (0.840 to 0.965), ff (0.736 to 0.903) and ss -40 C (0.877 to 0.958). At ff the fine range shrinks from about 40 ps to 35 to 38 ps above code 100, where the line holds two or more strobe edges at once. This was not examined at a 4 ps step and its cause is open. The glitch testbench and the mismatch samples of the note on the boundary step under mismatch were not run on the candidate.

## Attempts

| Attempt | tt | ss | ff | ss -40 C |
|---|---|---|---|---|
| Present cells, 20 ps | 0.884 to 0.954, 2.89 ps | 0.871 to 0.917, 7.98 ps | 0.839 to 0.911, 3.91 ps | 0.887 to 0.981, 1.71 ps |
| Present cells, 4 ps | 0.894 to 0.975, 1.57 ps | 0.874 to 0.936, 6.12 ps | 0.900 to 0.980, 0.83 ps | 0.906 to 0.969, 2.80 ps |
| in on the lower NMOS in every cell, 20 ps | | | 0.829 to 0.930, 2.99 ps | 0.842 to 0.979, 1.82 ps |
| in on the lower NMOS in every cell, 4 ps | | | | 0.856 to 0.980, 1.82 ps |
| Hold PMOS on turned 0.35 µm, two fingers, 20 ps | | | 0.852 to 0.909, 4.01 ps | 0.873 to 0.972, 2.47 ps |
| in on the lower NMOS in double cells only, 20 ps | 0.887 to 0.933, 4.28 ps | 0.850 to 0.912, 8.54 ps | 0.833 to 0.879, 5.53 ps | 0.888 to 0.932, 6.28 ps |
| in on the lower NMOS in double cells only, 4 ps (best) | 0.906 to 0.936, 4.10 ps | 0.865 to 0.921, 7.64 ps | 0.901 to 0.935, 2.82 ps | 0.898 to 0.931, 6.43 ps |
| Double cells only as above, fine loads 0.27 µm with 0.15 fF fingers, 20 ps | | | 0.844 to 0.885, 5.21 ps | |

Each entry gives the share and the smallest boundary step. The last attempt was dropped, because its change at ff lay within the scatter of the 20 ps step. None of these is in the product.
