# Strobe phases: complement short of the rails at the slow corner

## What was seen

In the first strobe path the delay line's last stage (the fine stage's output NAND) drove two phase buffers of 1/2 µm each and 8 fF of wire. The true phase came from two inverters, the complement from one inverter and an always-on pass gate. On the strobe bench (`benches/strobe/strobe.py`, schematic, ss, delay code 0) the complement swung only from 0.46 to 1.11 V and its duty cycle was 73%, the true phase was high for 41% of the period, and the odd StrongARM's outputs never returned above 0.10 V while its clock was low, so odd_q stayed at 1 although its input asked for 0.

## Cause

The fine stage's output device is a stacked pair sized for the line's own step, and with about 20 fF on it at 1 GHz it cannot settle within half a strobe period at ss. The first buffers then switch from a node that does not reach either rail, and the pass gate adds its own threshold loss to the complement. A complement that stays above 0.3 V keeps the odd slicer's tail on and its reset devices only partly on, so the slicer never resets.

## Fix

The leaf cell `strobe_phases` now sits beside the line's last stage. Its first stage is the line's only load, an inverter of 0.6/1.2 µm, and both phases are made from its full-swing output: the complement by two inverters, the true phase by three, with every stage at fan-out 4 or less and the slower path's first stages widened so both paths take the same time. A cross-coupled pair of 0.4/0.8 µm inverters between the phases pulls their crossings together, and a dummy of the divider's clock input loads the complement as the divider loads the true phase. The enable's chain of the delay line pair ends in `reset_buffer`, the same inverter, so both chains see one load.

| Strobe bench, ss, code 0 (schematic) | Before | After |
|---|---|---|
| True phase, low and high (V) | −0.01, 1.07 | −0.03, 1.17 |
| Complement, low and high (V) | 0.46, 1.11 | −0.02, 1.16 |
| Duty cycle, true and complement | 41%, 73% | 51.1%, 48.8% |
| Lowest reset level of the odd StrongARM (V) | 0.10 | 1.17 |
| Complement falling minus true rising crossing (ps) | 66 | −2 |

The "After" column includes the receiver change of strobe-duty-cycle.md. `python3 benches/strobe/strobe.py --corner ss` prints the same figures at codes 0, 128 and 255.
