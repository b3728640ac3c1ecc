#!/usr/bin/env python3
"""Code steps on a running strobe: edge count at swept phases."""

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from mulstro import delay, spice  # noqa: E402

PERIOD = 1e-9
EDGE = 50e-12
FIRST = 0.5e-9
CYCLES = 10
CHANGE = 4.5e-9
STEPS = [(0x07, 0x08), (0x08, 0x07), (0x7F, 0x80), (0x80, 0x7F)]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in points) + ")"


def deck(header, before, after, when, stop):
    vdd = delay.supply(header)
    lines = ["* delay line, code step on a running strobe", header]
    lines += [f".include {name}" for name in delay.NETLISTS]
    lines += ["Vdd vdd 0 {vdd}", "Vss vss 0 0",
              "Xline in out c7 c6 c5 c4 c3 c2 c1 c0 vdd vss delay_line",
              "Xload out strobe vdd vss inv wp=4u wn=2u"]

    # a burst of strobe cycles, then static low
    points = [(0, 0)]
    for cycle in range(CYCLES):
        start = FIRST + cycle * PERIOD - EDGE / 2
        points += [(start, 0), (start + EDGE, vdd), (start + PERIOD / 2, vdd), (start + PERIOD / 2 + EDGE, 0)]
    lines += [f"Vin source 0 {pwl(points)}", "Rin source in 50"]

    # every code bit moves together, centred on the change time
    for bit in range(8):
        old, new = vdd * (before >> bit & 1), vdd * (after >> bit & 1)
        points = [(0, old), (when - EDGE / 2, old), (when + EDGE / 2, new)]
        lines += [f"Vc{bit} code{bit} 0 {pwl(points)}", f"Rc{bit} code{bit} c{bit} 50"]

    lines += [f".tran 5p {stop:.6g}", ".control", "run",
              "wrdata wave.txt v(in) v(out)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def edges(time, wave, vdd):
    """Full-swing transitions (0.3 to 0.7 of vdd) and crossings of vdd/2."""
    state, count, marks = None, 0, []
    for t, v in zip(time, wave):
        if v > 0.7 * vdd and state != 1:
            count += state is not None
            state = 1
            marks.append(t)
        elif v < 0.3 * vdd and state != 0:
            count += state is not None
            state = 0
            marks.append(t)
    half = np.count_nonzero(np.diff(np.sign(wave - vdd / 2)) != 0)
    return count, half, np.diff(marks[1:]) if len(marks) > 2 else np.array([PERIOD])


def case(header, folder, before, after, phase, stop):
    when = FIRST + CHANGE + phase
    spice.run(deck(header, before, after, when, stop), folder)
    data = np.loadtxt(folder / "wave.txt")
    vdd = delay.supply(header)
    edges_in, _, _ = edges(data[:, 0], data[:, 1], vdd)
    edges_out, crossings, widths = edges(data[:, 2], data[:, 3], vdd)
    return edges_in, edges_out, crossings, widths.min()


def main():
    parser = argparse.ArgumentParser(description="count output edges while the code steps by one")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default="/tmp/delay_glitch")
    parser.add_argument("--phases", type=int, default=8)
    parser.add_argument("--jobs", type=int, default=8)
    args = parser.parse_args()
    header = (ROOT / f"build/corner/{args.corner}.spice").read_text()
    stop = FIRST + CYCLES * PERIOD + 3.5e-9

    # run every step at every phase of one strobe period
    jobs = {}
    with ProcessPoolExecutor(args.jobs) as pool:
        for before, after in STEPS:
            for index in range(args.phases):
                phase = index * PERIOD / args.phases
                folder = Path(args.dir) / f"{before:02x}_{after:02x}_{index}"
                jobs[before, after, phase] = pool.submit(case, header, folder, before, after, phase, stop)

        misses = 0
        for (before, after, phase), job in jobs.items():
            edges_in, edges_out, crossings, narrowest = job.result()
            miss = edges_out != edges_in or crossings != edges_in
            misses += miss
            print(f"step 0x{before:02x} -> 0x{after:02x} phase {phase * 1e12:4.0f} ps "
                  f"edges_in = {edges_in} edges_out = {edges_out} crossings = {crossings} "
                  f"narrowest_ps = {narrowest * 1e12:.0f}{'  MISS' if miss else ''}", flush=True)

    print(f"misses = {misses}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
