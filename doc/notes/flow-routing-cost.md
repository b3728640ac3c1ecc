# Routing cost of the byte's logic

## What was seen

Two runs of the flow on the reduced logic, both on 3 threads with the core sized for 60% at
global routing (930 µm square), differed in their routing tracks. Run 2 (commit eebdf8c) used
the platform's MAKE_TRACKS and FASTROUTE_TCL; run 3 (commit ab82301, one repair pass after the
tree instead of two) used `flow/make_tracks.tcl` (0.48 µm in x and 0.42 µm in y on Metal1 to
Metal5) and `flow/fastroute.tcl` (layer adjustment 0.3). Both were stopped in detailed routing,
because neither would have finished near the CPU aim. Times are wall and CPU minutes from the
flow's logs and the detailed router's own reports.

| Stage | Run 2, platform tracks | Run 3, cells' grid |
|---|---|---|
| Synthesis | 1.1 / 1.1 | 1.0 / 1.1 |
| Floorplan | 0.6 / 0.7 | 0.7 / 0.8 |
| Placement | 4.2 / 6.3 | 4.5 / 6.7 |
| Clock tree, balancing and repair | 6.6 / 17.2 | 3.3 / 6.6 |
| Global routing (pin access in it) | 4.7 / 12.8 (3.4 wall) | 3.8 / 10.0 (2.6 wall) |
| Detailed routing, pin access | 5.4 / 16.1 | 1.9 / 5.7 |
| Detailed routing, first pass | stopped at 50%: 9.9 wall, 6,037 violations | 13.8 / 40.4, 12,744 violations |
| Detailed routing, second pass | | 12.0 / 35.4, 7,135 violations |

Utilisation at global routing was 60% (516,030 µm²) in run 2 and 59% (511,510 µm²) in run 3.
The violations are mostly on Metal2 (spacing and shorts), where the global router put 533 mm of
the 1,162 mm of wire, with 72 mm on Metal4.

## Cause

The logic still has about 38,000 cells, 4,060 of them flops. The tracks on the cells' grid cut
pin access to about a third, as the trials had found, but the router's passes cost about as much
with either set of tracks, and each takes 35 to 40 CPU minutes at this size.

## Fix

Not found within this work. The flow uses the tracks on the cells' grid, which reach the router
sooner and with no more violations. Routing within the CPU aim needs a much smaller netlist
(the read paths and aligners hold most of it) or a lower utilisation, which has not been tried.
