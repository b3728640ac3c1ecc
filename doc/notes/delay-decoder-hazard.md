# Delay decoder: turn point runs away during a multi-bit code step

The coarse selects are decoded from the binary code, so a step such as 0x7F to 0x80 moves five bits at once and the decoder passes through other codes on the way. In the first decoder the early copies of c7..c4 fell about 600 ps late and the turn selects fell in about 300 ps. During 0x7F to 0x80 the selects of cells 8 to 14 fell far enough to open their pass selects, the turn point moved to the end of the line for a moment, and the glitch testbench at tt lost a whole output pulse (18 edges out for 20 in) at six of eight cases.

The fix has two parts. Each early copy has a fast first stage, so it still rises at once but falls only about 100 ps after its bit, which keeps every intermediate code at or above both end codes and no passing select ever drops. Each turn select discharges through a long foot NMOS (0.15/4 µm), so it falls over about a nanosecond and the short upward hazards of the intermediate code move it by less than 0.4 V. A turn select that really falls still opens its pass select (an inverter with a raised threshold) several coarse steps before it releases the turn gate, which is the overlap the cell needs. Because the turn selects settle slowly from zero, the sweep and glitch testbenches set the decoder nodes with .ic to the starting code before they run from zero.
