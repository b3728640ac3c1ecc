# Model fault: late true strobe phase

The model bench's planted fault is `tests/faults/strobe_true_pullup.patch`. It draws the output PMOS of the true strobe phase (MT3P in `strobe_phases`) at w=0.44u instead of 4.4u, a slip of the decimal point. You rebuild the cell with `make build/netlist/strobe_phases.spice`, and the fault is aimed at the row `aligner_settle`.

## Why this slip

The true phase then rises late while the complement keeps its timing. In the model the even slicer samples late and the odd lag shrinks by about the same amount, so each slicer's edge of a kind lies about 14 delay steps from the other's. From many start codes the training then ends with no bit centre clear of the line's ends, or with a lock timed out. The model counts each such start as at least one lock time-out, 16,384 UI.

Other slips were weighed first, in the model on the committed typical parameters, in signoff runs and, for the latency, from the bench code:

- A shorter delay step moves `aligner_settle` too little. Half the step at tt gives 7,920 UI, still below the limit.
- A smaller fine range puts a large step at every cell boundary. Code 239 is one, so the drift retrain finds no edge near it and the bench stops with an error.
- `read_latency` would need about 10 ns more from deser4. The deser4 block run pairs each output change with the strobe edge 0.4 to 1.4 ns before it, so a slower deser4 is reported as a wrong bit first.
- Swapped widths in the restoring inverter of `strobe_phases` (a late complement) were caught at tt and ss, but at ff one slicer's rising edge fell just past code 255 and the drift step stopped with an error. Signoff takes a row with a corner that gives no value as no catch.

Moving the true rising edge keeps the odd slicer's edges where they are and moves the even slicer's edges to lower codes, which kept every edge pair inside the line at the three corners. In the model, with the even slicer's timing moved by hand, a shift of 10 steps was caught at ss only, and 12 to 16 steps at every corner with no error.

## Results

These figures come from `signoff sim signoff/mulstro.toml model --corner C` on a clean clone with the patch and its build. The strobe figures are from the model's strobe block run (code 0), clean and with the fault. The clean settling figures are those of the current design, and only the tt one was rerun here (in the model, on the committed parameters).

| Corner | Clean settle (UI) | Settle with fault (UI) | Failed starts | True rising edge later by | Duty of true phase |
|---|---|---|---|---|---|
| tt | 4,336 | 16,384 | 259 | 117 ps (14.5 steps) | 0.382 |
| ss | 3,360 | 19,328 | 218 | 165 ps (13.5 steps) | 0.319 |
| ff | 5,376 | 16,384 | 415 | 80 ps (14.2 steps) | 0.430 |

`read_latency` stays within its limit (29.5, 29.7 and 29.4 ns). `aligner_drift` and, at ss, `timing_margin` also fail with the fault.

Note that the fault sits in a narrow window. The model's parameter check refuses a duty cycle below 0.3, which a weaker MT3P would reach at ss, and beyond about 18 steps the drift step loses one slicer's edge outside its window of codes. If the delay line, the strobe path or the training changes, rerun the fault at all three corners.
