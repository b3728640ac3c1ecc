#!/usr/bin/env python3
"""Steps of the drawn delay cells"""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "delay"))
import delay  # noqa: E402

DECK = ROOT / "benches" / "drawn" / "drawn.sp"
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}

# an edge may beat a settled delay by this much before it counts as early (the 10 ps time step's scatter)
EARLY_TOLERANCE = 2e-12


def parameters(text):
    """Numeric .param values of the deck; expressions are left out."""
    found = {}
    for line in text.splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, number, unit in re.findall(r"(\w+)=([-+0-9.eE]+)([fpnum]?)(?=\s|$)", line):
            found[name] = float(number) * UNITS[unit]
    return found


def plan(values):
    """Codes of the deck's count with the half period at which each starts."""
    half = values["period"] / 2
    if abs(values["period"] - delay.PERIOD) > 1e-15 or abs(values["start"] - delay.START) > 1e-15:
        raise ValueError("the deck's strobe differs from the delay bench's")
    holds = round(values["hold"] / half)
    fill = round(values["fill"] / half)
    if abs(holds * half - values["hold"]) > 1e-15 or abs(fill * half - values["fill"]) > 1e-15:
        raise ValueError("hold and fill must be whole half periods")
    first, last = int(values["first"]), int(values["last"])
    if (first ^ last) >> 5 or last - first != 31:
        raise ValueError("the deck counts 32 codes on bits 0 to 4")
    return delay.schedule(range(first, last + 1), (holds, holds, holds), fill)


def early_edges(inputs, rising, delays, schedule, found, tolerance=EARLY_TOLERANCE):
    """Output edges that beat the smaller settled delay of the codes on either side of their step.

    An edge is judged against the last code change before it reached the output and the code in force
    before that change, in its own direction. Edges out before the first change belong to the line's
    start and are left out. Returns (input time, delay, allowed) of each early edge.
    """
    inputs, rising, delays = (np.asarray(values, dtype=float) for values in (inputs, rising, delays))
    if not (inputs.shape == rising.shape == delays.shape) or inputs.ndim != 1:
        raise ValueError("inputs, directions and delays must be one-dimensional and of one length")
    codes = [code for code, _ in schedule]
    if any(code not in found for code in codes):
        raise ValueError("a scheduled code has no settled delay")
    changes = np.array([delay.change_time(half) for _, half in schedule[1:]])
    early = []
    for start, up, value in zip(inputs, rising.astype(bool), delays):
        index = int(np.searchsorted(changes, start + value, side="right"))
        if index == 0:
            continue
        pair = codes[index - 1], codes[index]
        allowed = min(found[code][0 if up else 1] for code in pair)
        if value < allowed - tolerance:
            early.append((float(start), float(value), float(allowed)))
    return early


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"drawn cells: edges from {folder / 'drawn.txt'}", flush=True)
    try:
        schedule, halves = plan(parameters(DECK.read_text()))
        data = np.loadtxt(folder / "drawn.txt")
        if data.ndim != 2 or data.shape[1] != 4:
            raise ValueError("drawn.txt is not four columns")
        if data[-1, 0] < delay.change_time(halves):
            raise ValueError("the run ends before the last code's edges")
        vdd = float(os.environ.get("SIGNOFF_VDD") or np.max(data[:, 1]))
        inputs, rising, delays = delay.edge_delays(data[:, 0], data[:, 1], data[:, 3], vdd / 2,
                                                   begin=delay.START - 25e-12)
        found = delay.code_delays(inputs, rising, delays, schedule, halves)
        delay.check_pairing(found, schedule[0][0], delays[:2], rising[:2])
        early = early_edges(inputs, rising, delays, schedule, found)
    except (OSError, ValueError, KeyError) as error:
        print(f"drawn bench failed: {error}", file=sys.stderr)
        return 1

    # every code's delay, then the boundary signs and the figures
    _, figures = delay.listing(found)
    for code, value in sorted(figures["boundaries"].items()):
        print(f"boundary_{code}_ps = {value:.2f}")
        print(f"boundary_{code}_sign = {1 if value > 0 else -1}")
    print(f"step_ps = {figures['step_ps']:.2f}")
    print(f"step_code = {figures['step_code']}")
    print(f"min_step_ps = {figures['min_step_ps']:.2f}")
    print(f"boundary_negative = {figures['boundary_negative']}")
    print(f"range_ps = {figures['range_ps']:.2f}")

    # edges that came through ahead of both codes of their step
    for start, value, allowed in early:
        print(f"early edge: input at {start * 1e9:.3f} ns, {value * 1e12:.1f} ps against {allowed * 1e12:.1f} ps")
    print(f"edges = {len(delays)}")
    print(f"early_edges = {len(early)}")
    print(f"early_ps = {max([allowed - value for _, value, allowed in early], default=0.0) * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
