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
    return 0


if __name__ == "__main__":
    sys.exit(main())
