# Delay decoder: settling window of a coarse step

`delay_settle` holds the fine code at 7 and the half cell passing while a coarse step settles (see the note on the boundary dip). Each window compares a code bit with a slow copy of itself, so the slow copy must lag the bit by a few nanoseconds in both directions, follow the corner like the turn selects, and have no glitch. Three ways of making it were tried, all in a decoder-only run by hand at ss (`build/hold`, `build/settle`, schematic cells).

| Slow copy | Seen at ss | Result |
|---|---|---|
| 0.3 µm NMOS over a 0.15/L µm foot, as in the turn selects, into a low-threshold inverter | The node fell from 1.14 to 0.30 V within 0.1 ns and then crept. A foot of L = 8 or 10 µm gave 1.33 and 1.23 ns, no longer than L = 3 µm. | The foot's channel sits below the switch at vss and takes the node's charge at once. The delay came from the weak inverter behind it, not from the foot. |
| One 0.15/L µm NMOS with its gate on the bit's complement | The node was kicked to -0.63 V when the gate rose and took 9 ns to recover (L = 14 µm). | The long gate's channel charge couples into the node it drives. |
| RC line: a 0.15/L µm NMOS and PMOS in parallel with static gates (vdd and vss), between the bit's complement and the node | 3.3 ns after a toggle with L = 6 µm, 4.0 to 5.0 ns with L = 8 µm, 1.2 to 1.3 ns with L = 2 µm. At ff, 1.5, 2.3 and 0.5 ns. | Kept, with L = 7 µm for c4 and L = 2 µm for c3. No gate moves, so nothing couples into the node. |

## Races inside the window

The fine bits must not fall before the window has opened. The window opens (eq4 falls) 0.25 ns after c4 at ss, so the first stage of `delay_hold` lets its bit fall only after about 0.35 ns (a 0.15/0.2 µm PMOS). late3 first used c3's plain complement and fell 0.13 ns after c3 on 239 to 240, before eq4 had fallen, so the half cell turned for a moment. It now uses an early copy of c3 that rises about 0.3 ns late. Outside a window a falling fine bit reaches the fine stage 0.45 ns after its code bit at ss, which the delay bench's 1.5 ns fine-step hold covers.

## Cost to the benches

A step that toggles c4 now settles only when its window closes, 4.1 ns after a step from 0 to 1 at ss in the drawn bench (`build/probe`) and about 5 ns after a step from 1 to 0 on the whole line (31 to 32, `build/boundary/ss`, where a 7 ns hold still caught the line settling). The delay bench now holds a turn-point step 7 ns instead of 6 ns, and its short runs (the model's sweeps of codes 0 to 16) 7 ns instead of 3 ns. The drawn bench holds every code 8 ns instead of 6 ns. A line that starts from zero with c3 or c4 low would open a window at the start, so `delay.initial` sets the RC lines to their code.

## A longer c4 window

With L = 7 µm the c4 window closed 4.19 ns after a step from 239 to 240 at ss, before an edge that turned in cell 14 just ahead of turn14's fall had left the fine stage, so the fine code dropped under it (see the note on the boundary dip). L = 8 µm closes it at 5.13 ns and L = 9 µm at 6.17 ns (whole line, both drawn cells extracted, `build/runs/w8probe_750`, `build/runs/w9probe_750`). L = 8 µm is the candidate, because the composed delay bench holds a turn-point step 7 ns. It is not applied yet: alone it does not stop the lost pulse, and it moved the delay bench's largest step at ss from 26.76 to 26.84 ps (`build/runs/w8_delay_ss`).
