# First read bit and the four-cycle read preamble

## What was seen

With the read data inverted, the transistor lane at ss on the schematic read bit 0 wrong (1 error in 128 at its trained delay code 52). The met read row did not show it, because the PRBS7 of the lane's read began with 1, which is what the deser4 output in that place held before the burst.

## Cause

The DRAM model sent one static-low and one toggling preamble cycle. The earliest strobe edge through the gate is then the toggling cycle's rising edge, 1 ns before the first data edge at the pads, and with the slicer's decision about 80 ps after its clock the largest strobe delay from the pads to the slicer clock that still reaches the centre of bit 0 is about 1.17 ns. At code 52 the strobe reached the slicers about 1.68 ns after the pads.

Two things in the bench hid the loss. The first bits of the read equalled the idle values, and the bit comparison could pick a shift that left sent bits out of the comparison, so a stream that lacked a bit still passed the row of at least 127 bits with no error.

## Fix

The DRAM model sends the four-cycle read preamble: two cycles static low, two toggling cycles, then the data and a one-cycle postamble. The earliest edge through the gate now leaves the pads 2 ns before the first data edge, which raises the bound to about 2.17 ns. The slice needs this preamble, and its datasheet must say so.

The rest of the slice follows the new burst:

| Part | Change |
|---|---|
| Read control (`rtl/mulstro_read_control.sv`) | The gate stays open 7 UI beyond the data (23 UI for one word, 71 UI for a retrain burst) |
| Gate search (`rtl/mulstro_sequencer.sv`) | The probe is a one-word read, and a delay passes when every DQ counts three strobe/4 edges |
| Read control, probe | The gate stays open 64 UI from the probed delay |
| Logic bench (`benches/logic/test_logic.py`) | Four toggling preamble bits ahead of the data, static part from −8 to −4 UI |
| Lane (`benches/lane/lane.py`, `gate_training.py`) | DQS pattern, window and the gate's place before the first strobe edge |
| Isolated reads (`benches/review/isolated.py`) | Same preamble, gate opened in the middle of the static part |

The probe had to change because the old two-bit probe cannot tell the first toggling cycle from the second. A burst of two toggling cycles, two data bits and the postamble gives one strobe/4 edge whether the gate passes the first rising edge or only the second, so the search would have opened the gate inside the toggling part. A one-word probe (two toggling cycles, eight data cycles and the postamble, 11 strobe cycles) gives three strobe/4 edges only when the gate passes the first preamble edge and two when it opens one cycle later. Its longer burst needs the longer probe window, so that every delay below the latest passing one still passes. With 64 UI the search holds for a latest passing delay up to about 42 UI. The logic bench trained a delay of 24 UI, and the gate opened 2,300 ps before the first data edge, 300 ps before the first toggling edge.

The read data are now the complement of the PRBS7 (seed 0x35), so they begin with 0 where DQ and the preamble's decisions sit at 1. The isolated reads use the complements of both their seeds. The lane compares the received stream at shifts that keep every sent bit (`recovery.compare`), so a first bit with no strobe edge counts as an error, and the model's eye is built on the same complemented bits.

## Results

Schematic, `signoff sim signoff/mulstro.toml lane` at each corner. The strobe delay is from the DQS pads to the slicer clock at the trained code, from the lane's block runs.

| Corner | Delay code | Strobe delay (ns) | Bound (ns) | Read bits / errors | Run |
|---|---|---|---|---|---|
| tt | 57 | 1.183 | 2.17 | 128 / 0 | commit 2025eae |
| ss | 52 | 1.683 | 2.17 | 128 / 0 | commit 1bd47f1 |
| ff | 118 | 1.185 | 2.17 | 128 / 0 | commit 2025eae |

At ss the bit 0 is now taken by the odd slicer on the first falling edge of the toggling preamble, 1.5 ns before the first data edge, which samples about 0.18 ns into the bit. Under the old preamble that edge did not exist. At tt, too, the strobe delay of 1.183 ns lay just beyond the old bound.

A second ss run on commit 230e8f6, with the read deck's longer tail, gave the same codes and 128 bits with no error (read eye 367.3 mV and 0.884 UI, model error 11.5% and 2.6%).

The isolated reads at ss (`python3 benches/review/isolated.py --corner ss`, commit 230e8f6, schematic), two 16-bit reads of complemented data with the gate closed between them, read both bursts with no error at codes 0 and 255 (strobe 1,055 and 4,174 ps after the pads), both at the same place in the word.

At every corner the trained gate opened inside the static preamble, 508, 460 and 540 ps before the first strobe edge at the gate (tt, ss, ff). The ss run ended its read deck 6 ns after the burst and the others 10 ns, for the reason below.

The first tt run of the new burst (commit 1bd47f1) read 128 bits with 64 errors. Its stream held every data bit but the last, because the bursts now start 2 ns later against clk250, so the last word's o3 and e3 were captured at 78.37 ns, after the deck had stopped at 78.33 ns. The old comparison would have reported 127 bits with no error for it. The read deck now runs 10 ns past the burst instead of 6 ns.
