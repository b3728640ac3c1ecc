# Delay line: NAND turn-around chain

The per-bit strobe delay line is a chain of NAND2 gates of one size. A signal runs forward along the chain, turns around at the cell picked by the coarse code and comes back along a return path, so each step of the turn point adds one forward and one return NAND pair. The coarse code c7..c4 picks one of 16 double cells (two coarse steps each), c3 switches a half cell of the same kind in series, and c2..c0 switch loads in a fine stage. The output is the input delayed, not inverted, and it drives only the restoring inverter of strobe_phases (0.6/1.2 µm).

## Ports

| Subcircuit | Ports | Where |
|---|---|---|
| delay_line | in out c7 c6 c5 c4 c3 c2 c1 c0 vdd vss | spice/delay_line.sp |
| delay_line_pair | in_a out_a in_b out_b c7 c6 c5 c4 c3 c2 c1 c0 vdd vss | spice/delay_line.sp |
| delay_coarse | in next back_in back_out pass turn vdd vss | cells/delay_coarse.sch |
| delay_fine | in out code[2] code[1] code[0] vdd vss | cells/delay_fine.sch |
| delay_early | a y vdd vss | cells/delay_early.sch |
| delay_turn0 .. delay_turn14 | the early bits it decodes, select, vdd, vss | cells/delay_turnN.sch |
| delay_select | select pass turn vdd vss | cells/delay_select.sch |

delay_line_pair holds two identical chains behind one decoder. You pass the strobe through chain a and the gate enable through chain b, so the divider reset sees the same delay as the strobe. The SPICE level instantiates cells only: delay_decode (early copies, select gates, select pairs), delay_chain (coarse cells, half cell, its load and the fine stage), delay_line and delay_line_pair.

In delay_coarse, in and next are the forward input and output, back_in and back_out the return input and output. pass high sends back_in to back_out (the cell passes), and turn high sends in to back_out (the cell turns). The forward pair always passes, so next follows in at every code.

## Operation

A cell turns while its turn select is high and its pass select low. Every cell before the turn point passes, and every cell after it has pass low, so nothing beyond the turn point reaches the output. The last double cell always turns. The half cell feeds its own forward output into its return input, so passing adds one forward and one return pair. Its forward output is loaded by a turning coarse cell, the load that every double cell's forward output sees from the next cell, so the half step stays within a few picoseconds of half a double cell at every corner.

The decoder makes one slow select per double cell (delay_turnN), high while the coarse code c7..c4 is at most the cell's index. It falls through a 0.15/2 µm foot NMOS over 0.5 to 2 ns, which filters the short upward hazards of a multi-bit step. delay_select turns each slow select into the cell's two selects, made before broken: pass rises at a high threshold, and turn falls only after a copy with a lowered threshold has switched, so a cell never sees both selects low. On a step down, turn rises at once and pass falls slowly. While both are high, the cell sends the earlier of the two paths for a rising edge and the later for a falling edge, which widens a pulse by one coarse step for a few strobe periods.

The code bits c7..c4 reach the decoder through early copies that rise at once and fall about 100 ps late. A step that moves several bits (0x7F to 0x80) therefore passes through codes at or above both end codes, so a select that passes before and after the step never drops.

The fine stage is two NANDs with binary switched loads on the node between them. Each load unit is the far side of a 0.25 µm transmission gate and a 0.2 fF metal finger. The finger follows the wire corner as the chain's wire loads do, and the junctions follow the gates, so the fine range stays 0.85 to 0.95 of a coarse step at every corner.

In the stepped sweep at ss, the output edges reach their settled delay within about 1.6 ns of a half-cell step and within 2.0 to 4.7 ns of a turn-point step, the later figure at the long end of the line, where an edge spends 3.4 ns in the line. Meanwhile the rising edges arrive up to one double-cell step early, and the narrowest output pulse of the sweep is 295 ps. In a lane run, hold the delay code for a few nanoseconds before the first strobe edge.

## Results

These figures come from the stepped bench on the schematic (leaf cells with the kit's junction areas and estimated wire loads), with the line loaded by the restoring inverter and its two phase stages. tt covers codes 0 to 63 only.

| Figure | tt (0 to 63) | ss | ff |
|---|---|---|---|
| Delay at code 0 (ps) | 367 | 556 | 253 |
| Range, code 0 to 255 (ps) | | 3115 | 1444 |
| Largest step, signed (ps) | 9.7 | 16.5 | 10.3 |
| Smallest step (ps) | 2.9 | 6.8 | 2.2 |
| Negative boundary steps | 0 of 7 | 0 of 31 | 0 of 31 |
| Mean coarse step (ps) | 65.2 | 97.7 | 45.3 |
| Fine range over the following coarse step | 0.883 to 0.954 | 0.871 to 0.929 | 0.781 to 0.949 |
| Largest rise minus fall (ps) | -11.5 | 36.7 | -17.8 |
| CPU seconds of the run | 309 | 1125 | 1282 |

With the kit's mismatch models, one of four samples at ss and the one sample at ff (codes 0 to 23) had a boundary step just below zero (see delay-mismatch-boundary.md).

The glitch testbench at tt kept every edge in all 36 cases that were run (0x07 to 0x08 at 8 phases, the other seven steps at 4 phases, 20 edges each), and the narrowest output pulse was 340 ps.

## Testbenches

| Command | What it does |
|---|---|
| `python3 benches/delay/delay.py tt` | one line on a running 1 GHz strobe, code stepped by one from 0 to 255 in one transient, loaded by the restoring inverter and its two phase stages |
| `python3 benches/delay/glitch.py --corner tt` | one-code steps on a running strobe at swept phases, edges counted at 20%, 50% and 80% of VDD |

The delay bench changes the code a quarter period after a strobe edge at the line's input and holds it 1.5 strobe periods for a fine step, 4 for a half-cell step and 7 for a turn-point step. Each code's delay is the mean of the last rising and falling edges before the next step, from the line's input to the restoring inverter's output. It prints step_ps (the largest signed step between adjacent codes), min_step_ps, range_ps, the sign of every coarse-to-fine boundary step and their count of negative ones (boundary_negative), and the fine range over each following coarse step. It fails on any lost, added or wrong-way edge. With $SIGNOFF_HEADER and $SIGNOFF_NETLIST set, it reads the corner and the cells from them. `sweep()` serves the lane and the model: codes without a gap are stepped on one line, scattered codes each get a line with the code tied, in one ngspice session.

Because the selects settle slowly from zero, both benches start from .ic levels for the decoder and chain nodes and run without an operating point.
