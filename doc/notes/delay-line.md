# Delay line: NAND turn-around chain

The per-bit strobe delay line is a chain of NAND2 gates of one size. A signal runs forward along the chain, turns around at the cell picked by the coarse code and comes back along a return path, so each step of the turn point adds one forward and one return NAND pair. The coarse code c7..c4 picks one of 16 double cells (two coarse steps each), c3 switches a half cell of the same kind in series, and c2..c0 switch gate loads in a fine stage made of the same NAND. The output is the input delayed, not inverted.

## Ports

| Subcircuit | Ports | Where |
|---|---|---|
| delay_line | in out c7 c6 c5 c4 c3 c2 c1 c0 vdd vss | spice/delay_line.sp |
| delay_line_pair | in_a out_a in_b out_b c7 c6 c5 c4 c3 c2 c1 c0 vdd vss | spice/delay_line.sp |
| delay_coarse | in next back_in back_out pass turn vdd vss | cells/delay_coarse.sch |
| delay_fine | in out code[2] code[1] code[0] vdd vss | cells/delay_fine.sch |

delay_line_pair holds two identical chains behind one decoder. You pass the strobe through chain a and the gate enable through chain b, so the divider reset sees the same delay as the strobe.

In delay_coarse, in and next are the forward input and output, back_in and back_out the return input and output. pass high sends back_in to back_out (the cell passes), and turn high sends in to back_out (the cell turns). The forward pair always passes, so next follows in at every code. Every helper subcircuit in spice/delay_line.sp starts with delay_.

## Operation

A cell turns while its turn select is high and its pass select low. Every cell before the turn point passes, and every cell after it has pass low, so nothing beyond the turn point reaches the output. The last double cell always turns. The half cell feeds its own forward output into its return input, so passing adds one forward and one return pair, half a double cell. A dummy gate load on that node stands in for the next cell's inputs.

The decoder makes one turn select per double cell, high while the coarse code c7..c4 is at most the cell's index, and the pass select is that select inverted by an inverter with a raised threshold. A turn select falls over about a nanosecond through a long foot NMOS, so the pass select rises before the turn gate lets go. While both selects are high the cell sends the earlier of the two paths for a rising edge and the later for a falling edge, which only widens a pulse by one coarse step. Both selects low would cut the signal, and the ordering above never allows it.

The code bits c7..c4 reach the decoder through early copies that rise at once and fall about 100 ps late. A step that moves several bits (0x7F to 0x80) therefore passes through codes at or above both end codes, so a select that passes before and after the step never drops. The upward hazards only dip the slow turn selects of cells past the turn point by a few hundred millivolts. A step takes effect within about 1.5 ns, well inside one strobe/4 period.

Because the turn selects settle slowly from zero, the testbenches start from .ic levels for the decoder and chain nodes (mulstro.delay.initial) and run without an operating point. In a lane run, hold the delay code for a few nanoseconds before the first strobe edge.

## Results

These figures come from the sweeps (every code at tt, every coarse code and codes 7, 15, 247 and 255 at ss and ff) and from the glitch testbench at tt. The half cell does not yet match half a double cell, which shows as alternating coarse steps and small negative boundary steps at tt (see delay-half-cell-match.md).

| Figure | tt | ss | ff |
|---|---|---|---|
| Delay at code 0 (ps) | 296 | 446 | 206 |
| Range, code 0 to 255 (ps) | 2068 | 3116 | 1455 |
| Mean coarse step (ps) | 64.8 | 97.7 | 45.6 |
| Coarse step, shortest to longest (ps) | 58.4 to 68.9 | 92.5 to 101.4 | 39.7 to 50.5 |
| Largest adjacent step (ps) | 9.5 | 14.2 | 8.3 |
| Smallest boundary step (ps) | -2.0 | 12.4 | 0.9 |
| Fine range over the following coarse step | 0.88 to 1.03 | 0.86 to 0.88 | 0.84 to 0.98 |
| Rise minus fall at code 255 (ps) | 7.1 | 21.2 | -15.0 |

The glitch testbench kept every edge in all 128 cases (8 steps at 16 phases, 20 edges each), and the narrowest output pulse was 320 ps.

| Subcircuit | Transistors |
|---|---|
| delay_coarse | 18 |
| delay_fine | 24 |
| delay_decode | 164 |
| delay_chain (17 coarse cells, dummy load, fine stage) | 332 |
| delay_line | 496 |
| delay_line_pair | 828 |

## Testbenches

| Command | What it does |
|---|---|
| `python3 -m mulstro.delay tt --codes all` | all 256 codes at one corner, range, steps, boundary steps |
| `python3 -m mulstro.delay ss --codes coarse` | every coarse code and the fine ends at codes 7, 15, 247 and 255 |
| `python3 benches/delay/glitch.py --corner tt` | one-code steps on a running 1 GHz strobe at 16 phases, edges counted at 20%, 50% and 80% of VDD |

mulstro.delay.sweep runs 16 codes per ngspice run, each as its own line on one shared input pulse, loaded by an inverter of 1 µm NMOS and 2 µm PMOS. The glitch testbench exits non-zero on any miss.
