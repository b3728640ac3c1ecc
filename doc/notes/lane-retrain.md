# Retraining on the transistor lane

`make retrain-lane` runs one retrain burst on the transistor lane at tt, ss and ff, each in its own
folder under `build/retrain/`, and then a PRBS7 read at the sampling code that the retrain leaves.
`make -j2 retrain-lane` runs two corners side by side. Each corner is `benches/lane/retrain.py`,
and its figures go to `build/retrain/CORNER/figures.txt`, its progress to `progress.txt`.

## Normal operation

The bench first trains on the model exactly as the lane does: block runs at the corner, the
model's training from the logic's reset code, the logic's ZQ search, reference search and gate
training. It keeps what the training leaves: the two kept edges with their kinds, the split of the
swapped locks, the sampling code, the taps, the ZQ codes and the gate slots. It then checks that
the sequencer's sampling-code rule gives the trained sampling code from the kept edges and the
split, and fails if it does not.

The data then drift. The byte's data (DQ and both neighbours) are moved against DQS at the DRAM by
a whole number of steps of the line at kept edge A, the mean step over the coarse cell around it.
A positive drift makes the data later. This is what a DDR PHY user expects retraining to follow:
the DQ-to-DQS timing moves with temperature and supply, in the DRAM's output timing and in the
slice's strobe path, and the slice keeps the ZQ, reference and gate codes of its training. A shift
at the DRAM gives the slicers that movement in known picoseconds and in either direction. A deck
at another temperature would move the data path, the strobe path, the terminations and the
reference together, by an amount not known beforehand, and is not run here.

The retrain burst is the lane's read deck (every transistor of the slice, the channel with both
neighbours, the DQS pair and its terminations) with the DRAM sending the static preamble, then DQ
toggling 1010 with DQS, edge-aligned, through the two toggling preamble cycles and the 64-UI
retrain preamble. The gate opens on the trained slot and stays open for the read control's
retrain window (71 UI). The first retrain after training is on kept edge A, so the line starts at
edge A's code and the aligner votes on that edge's kind.

The line's eight code bits come from bench sources (50 Ω, 50 ps edges) that follow the RTL
aligner's schedule. The schedule is found as a fixed point:

1. The burst is simulated with a schedule, at first the kept code throughout.
2. The deser4 outputs are read at every strobe/4 edge of the burst, and each output that an edge
   takes must hold for 150 ps either side of it.
3. `rtl/mulstro_aligner.sv` runs in Icarus (`benches/lane/tb_retrain.sv`) in retrain mode on those
   edges and words, set up as the sequencer sets up a retrain.
4. Each code it registers on a rising strobe/4 edge reaches the line 200 ps after that edge in
   the deck's time. The burst is run again until the new schedule has the same codes as the one
   the burst ran with, each change within 40 ps of it.

The gate passes nine rising strobe/4 edges, so a schedule holds at most four steps, and each pass
fixes at least one more step. The loop stops after five passes and fails if the schedule has not
settled by then. The 200 ps stand for the aligner's code register and the line's multiplexer,
which are not on transistors. A step must reach the slicers before the third decision of the next
word, about 1 ns after the edge that registers it.

The aligner's result (in half codes) replaces kept edge A, and the sampling code is set from the
two kept edges and the split by the sequencer's rule, while the gate is closed. The bench then runs
the lane's PRBS7 read deck (128 bits, complemented, every bit compared) at that code, with the
same drift.

## Results

All figures below are from the schematics with both drawn delay cells extracted, the RTL aligner
in Icarus and the model's training. Each corner ran once, by hand, with the command that the make
target runs (`python3 benches/lane/retrain.py --corner CORNER --drift-steps N --dir
build/retrain/CORNER`), two corners at a time on a machine that other jobs shared. The tt and ss
runs used commit d4543f0, whose loop stopped after four passes, and ff the bench of commit efad00d,
which raised the limit to five. Neither limit was reached.

| Figure | tt | ss | ff |
|---|---|---|---|
| Drift of the data (steps, ps) | +3, +29.0 | −3, −39.3 | +3, +19.7 |
| Step of the line at edge A (ps) | 9.67 | 13.10 | 6.57 |
| Kept edges A and B before (codes), kind of A | 14.5, 66.5, rising | 20.5, 60.5, falling | 54, 127.5, rising |
| Code schedule during the burst (start code, then each change) | 15, 16, 17, 18, 19 | 21, 20, 19, 18, 19 | 54, 55, 56, 57, 58 |
| Passes to the fixed point | 2 | 3 | 2 |
| Edge A after (codes), every vote agreed | 18.5, yes | 18.5, no | 57.5, yes |
| Sampling code before, after | 41, 43 | 41, 40 | 91, 93 |
| PRBS7 read after the retrain, bits compared / errors | 128 / 0 | 128 / 0 | 128 / 0 |
| Read eye at the slicer input, height (mV) / width (UI) | 404.6 / 0.897 | 380.4 / 0.899 | 431.6 / 0.897 |
| CPU time: block runs and training, retrain passes, whole run (s) | 302, 1111, 2573 | 210, 1762, 2908 | 283, 1352, 2927 |

At tt edge A moved four steps for a drift of three and every vote of the burst agreed, which sets
STATUS[9] and asks the sequencer for another retrain. At ff it moved three and a half steps, also with every vote agreed. At ss it moved two steps for a drift of three,
with one change of vote on the last judged word. In both corners the result lies one step above
the model's kept edge moved by the drift, which is where the lane's own edge may lie, because the
kept edges come from the model and not from a lock on transistors. The bench does not lock on the
lane, so it cannot tell this offset from a retrain error.

The training in these runs left sampling code 41 at ss, where the lane of the CI run named in the
README left 40. These runs assemble the leaf netlists by hand (the wrapped schematics with the two
extracted cells) rather than through signoff, and the cause of the one-code difference was not
looked into.

The read deck alone takes about as long as the two or three retrain passes together, so one corner
costs about 40 to 45 CPU minutes. Both directions at every corner would take about 4.5 CPU hours.
