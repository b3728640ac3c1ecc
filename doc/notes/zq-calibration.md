# ZQ calibration

ZQ calibration sets the driver's pull-up and pull-down codes against the off-chip 240 Ω
resistor on the ZQ pad. A pull-up replica leg (pu_leg) drives the pad against the resistor, and
the logic (rtl/zq_cal.sv) steps its code until the pad crosses VDDQ/2. A copy of the pull-up at
that code then drives an internal node against a pull-down replica leg (pd_leg), and the logic
steps the pull-down code until that node crosses VDDQ/2. Four pull-up legs in parallel give
60 Ω, six pull-down legs 40 Ω.

## Comparator

spice/zq_comparator.sp holds the comparator: the slicer cell (cells/slicer.sch), clocked by
cal_clk, an rppd divider at VDDQ/2, the input select (cells/zq_select.sch) and the input swap
(cells/zq_swap.sch). Its ports are these.

| Port | Direction | Meaning |
|---|---|---|
| zq | in | ZQ pad, with the pull-up replica, the clamps and the resistor |
| replica | in | node of the pull-down replica and its pull-up copy |
| select_pd | in | 1 compares the replica node, 0 the pad |
| cal_clk | in | comparator clock, derived from clk125 |
| swap | in | 1 exchanges the slicer's inputs |
| above | out | slicer q: sense node above the reference with swap 0, below it with swap 1 |
| vdd, vddq, vss | supply | core, I/O and ground |

The swap cancels the slicer's own offset only if nothing ahead of it treats the two inputs
differently. The reference therefore passes an always-on switch of the same size as the select
switch, the divider carries 0.6 pF, and each slicer input has 100 fF behind the swap (see
zq-comparator-kickback.md). The divider is built from eight 4 kΩ units so that the units'
mismatch averages, because an error of the reference is not cancelled by the swap.

## Logic

zq_cal runs on clk125. above_i is the comparator's decision after a two-flop synchroniser.

| Port | Width | Meaning |
|---|---|---|
| start_i | 1 | a rising edge starts a calibration |
| above_i | 1 | synchronised comparator decision |
| swap_o | 1 | comparator inputs swapped |
| pu_code_o, pd_code_o | 7, 7 | replica codes while searching, then the result, which also drives the driver |
| select_pd_o | 1 | 1 while the pull-down replica is searched |
| done_o | 1 | calibration finished, with or without error |
| error_o | 1 | a search reached an end of the code range or timed out |

| Parameter | Default | Meaning |
|---|---|---|
| TimeoutCycles | 8192 | clk125 cycles from start until error |
| SettleCycles | 6 | clk125 cycles between a code or swap change and the decision taken |
| ResetPuCode, ResetPdCode | 64, 64 | codes after reset and after an error |

Each search starts from its reset code and steps by one code a decision toward VDDQ/2 until
the decision turns. The pass then knows the two codes that straddle the trip, and takes the trip
to lie halfway between them. The second pass runs from there with the inputs swapped. The
result is the code nearest the mean of the two passes' trips. A single binary comparator cannot
tell which of two straddling codes is nearer, so when both passes straddle the same pair the
mean lies exactly between them, and the logic takes the even code of the two so that these ties
carry no bias on average. A search that reaches code 0 or 127 with no turn, or a calibration
that runs past TimeoutCycles, sets error_o and restores the reset codes.

## Bench

benches/zq/zq.py runs one corner or mismatch sample in about 15 CPU seconds:

1. One ngspice session sweeps all 128 codes. At each code it records the pad voltage against
   240 Ω and the currents of the copy and the pull-down leg at three forced node voltages around
   VDDQ/2. It then checks the node found from those currents against the node left to itself at
   codes 0, 64 and 127, and bisects the comparator's trip (sense minus reference) in each of the
   four select and swap states, with the sense node driven through 120 Ω and each decision read
   3.9 ns after the cal_clk edge.
2. Icarus runs rtl/zq_cal.sv with benches/zq/zq_cal_tb.sv, whose comparator model decides from
   those tables on each clock and passes the decision through two flops.
3. A second ngspice session measures the driver (spice/driver.sp) at the codes the logic chose,
   as V/I with the pad held at VDDQ/2: all six pull-down legs while driving low, all four pull-up
   legs while driving high, and the same four while receiving with termination on.

The bench prints `pulldown_ohm`, `pullup_ohm`, `termination_ohm`, `pu_code`, `pd_code`,
`pu_code_margin` and `pd_code_margin` (distance from the nearer end), and exits non-zero on a
simulation failure or when the logic sets its error flag. Under signoff it reads
$SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in $SIGNOFF_DIR. By hand, `python3
benches/zq/zq.py --corner tt` uses build/corner/tt.spice and build/wrapped, `--header FILE`
takes another corner header, and `--no-resistor` leaves the pad without its resistor.

Under a mismatch header each device is drawn once: the replicas and the comparator live only in
the first session and the driver only in the second.

## Results

Schematic (xschem leaf cells with junction areas and estimated wire loads), ngspice 45 with the
kit's models, runs of benches/zq/zq.py.

| Corner | pu_code | pd_code | Pull-down (Ω) | Pull-up (Ω) | Termination (Ω) |
|---|---|---|---|---|---|
| tt, 1.20 V, 27 C | 32 | 28 | 39.93 | 60.08 | 60.08 |
| ss, 1.14 V, 105 C | 66 | 64 | 39.92 | 59.96 | 59.96 |
| ff, 1.26 V, -40 C | 8 | 10 | 39.99 | 60.69 | 60.69 |
| tt mismatch, 8 samples | 31 to 34 | 27 to 30 | 39.24 to 40.35 | 59.11 to 60.56 | 59.11 to 60.56 |
| ss, 1.14 V, -40 C | 52 | 47 | 40.24 | 60.34 | 60.34 |
| ff, 1.14 V, 105 C | 21 | 30 | 40.10 | 60.04 | 60.04 |
| ss transistors, bcs passives, 1.14 V, 105 C | 50 | 50 | 40.35 | 60.29 | 60.29 |
| ff transistors, wcs passives, 1.26 V, -40 C | 16 | 16 | 40.47 | 60.19 | 60.19 |

The comparator's trip in the mismatch run spreads by about 4 mV (sigma) in each swap state,
with opposite signs in the two states. With the resistor removed at tt, the pad sits at VDDQ,
the pull-up search runs down to code 0 without a turn, and the logic sets its error flag and
keeps codes 64 and 64.
