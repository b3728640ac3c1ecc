#!/usr/bin/env python3
"""Code steps on a running strobe: edge count and early edges at swept phases."""

import argparse
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import delay  # noqa: E402
from mulstro import spice  # noqa: E402

PERIOD = 1e-9
EDGE = 50e-12
SETTLE = 1.6e-9
CYCLES = 10
CHANGE = 4.5e-9
TAIL = 4.0e-9
LEVELS = (0.2, 0.5, 0.8)

# an edge may beat the faster held line's edge from the same input edge by this much (the 20 ps time step's scatter)
EARLY_TOLERANCE = 3e-12
STEPS = [(0x07, 0x08), (0x08, 0x07), (0x0F, 0x10), (0x10, 0x0F),
         (0x7F, 0x80), (0x80, 0x7F), (0x30, 0x31), (0x31, 0x30), (0xEF, 0xF0), (0xF0, 0xEF)]

# every step that moves the turn point by a double cell, both ways, and the first half-cell step
TURN_STEPS = [(0x07, 0x08), (0x08, 0x07)] + [pair for cell in range(15)
                                             for pair in ((16 * cell + 15, 16 * cell + 16),
                                                          (16 * cell + 16, 16 * cell + 15))]
DRAWN = ("delay_coarse", "delay_fine")


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in points) + ")"


def deck(header, netlists, before, after, phases, stop):
    """One strobe burst into one line per phase; each line steps its code at its own phase."""
    vdd = delay.supply(header)
    lines = ["* delay line, code step on a running strobe", header]
    lines += [f".include {Path(name).resolve()}" for name in netlists]
    lines += [delay.LOAD, "Vdd vdd 0 {vdd}", "Vss vss 0 0"]

    # a burst of strobe cycles after the lines have settled, then static low
    points = [(0, 0)]
    for cycle in range(CYCLES):
        start = SETTLE + cycle * PERIOD - EDGE / 2
        points += [(start, 0), (start + EDGE, vdd), (start + PERIOD / 2, vdd), (start + PERIOD / 2 + EDGE, 0)]
    lines += [f"Vin source 0 {pwl(points)}", "Rin source in 50"]

    # every code bit of a line moves together, centred on that line's change time
    probes = ["v(in)"]
    for index, phase in enumerate(phases):
        when = SETTLE + CHANGE + phase
        pins = []
        for bit in range(7, -1, -1):
            old, new = vdd * (before >> bit & 1), vdd * (after >> bit & 1)
            if old == new:
                pins.append("vdd" if old else "vss")
                continue
            points = [(0, old), (when - EDGE / 2, old), (when + EDGE / 2, new)]
            lines += [f"Vc{index}_{bit} code{index}_{bit} 0 {pwl(points)}",
                      f"Rc{index}_{bit} code{index}_{bit} c{index}_{bit} 50"]
            pins.append(f"c{index}_{bit}")
        lines += [f"Xline{index} in out{index} {' '.join(pins)} vdd vss delay_line",
                  f"Xload{index} out{index} strobe{index} vdd vss delay_load",
                  delay.initial(f"xline{index}", before, vdd)]
        probes.append(f"v(out{index})")

    # one line held at each end code, for the settled delays
    for name, code in (("before", before), ("after", after)):
        pins = ["vdd" if code >> bit & 1 else "vss" for bit in range(7, -1, -1)]
        lines += [f"Xline_{name} in out_{name} {' '.join(pins)} vdd vss delay_line",
                  f"Xload_{name} out_{name} strobe_{name} vdd vss delay_load",
                  delay.initial(f"xline_{name}", code, vdd)]
        probes.append(f"v(out_{name})")

    # start from zero, as the sweep does, and settle before the burst
    lines += [f".tran 20p {stop:.6g} uic", ".control", "run",
              f"wrdata wave.txt {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def line_netlists(wrapped=None, extracted=None):
    """The line's netlists, with the drawn cells taken from extracted where it is given."""
    netlists = delay.netlists(wrapped)
    if extracted is None:
        return netlists
    drawn = {Path(extracted) / f"{cell}.spice" for cell in DRAWN}
    missing = sorted(str(path) for path in drawn if not path.is_file())
    if missing:
        raise FileNotFoundError(f"no extracted netlist {', '.join(missing)}")
    kept = [path for path in netlists if Path(path).stem not in DRAWN]
    if len(kept) != len(netlists) - len(DRAWN):
        raise FileNotFoundError("the wrapped folder lacks a drawn cell's schematic netlist")
    return sorted(drawn) + kept


def parse_steps(text):
    """Steps as (before, after) codes from None (the usual set), "turn" or a list such as 7f:80,80:7f."""
    if text is None:
        return STEPS
    if text == "turn":
        return TURN_STEPS
    steps = [tuple(int(code, 16) for code in pair.split(":")) for pair in text.split(",")]
    for before, after in steps:
        if abs(before - after) != 1 or not 0 <= min(before, after) <= max(before, after) <= 255:
            raise ValueError(f"0x{before:02x} to 0x{after:02x} is not one code step")
    return steps


def crossings(time_axis, wave, level):
    """Times at which wave crosses level, either way, after the settling time."""
    keep = time_axis > SETTLE - PERIOD / 4
    above = wave[keep] > level
    changes = np.nonzero(np.diff(above.astype(int)))[0]
    return time_axis[keep][changes + 1]


def settled(time_axis, source, output, level):
    """Last rising and last falling delay of a line whose code is held."""
    _, rising, delays = delay.edge_delays(time_axis, source, output, level, begin=SETTLE - PERIOD / 4,
                                          inverted=False)
    if not rising.any() or rising.all():
        raise ValueError("a held line passed edges of one direction only")
    return float(delays[rising][-1]), float(delays[~rising][-1])


def held_edges(time_axis, source, output, level):
    """Input time, direction and delay of every edge of a line whose code is held."""
    return delay.edge_delays(time_axis, source, output, level, begin=SETTLE - PERIOD / 4, inverted=False)


def early_edges(time_axis, source, output, level, references, change, tolerance=EARLY_TOLERANCE):
    """Output edges after change that beat both held lines' edges from one input edge, as (input, delay, bound).

    A held line's delay wanders by up to 6 ps over the burst at ss, so one settled value would flag
    the held line's own edges. A lost, repeated or wrong-way edge raises ValueError, as in the delay
    bench, and so does an input edge that a held line did not pass.
    """
    inputs, rising, delays = delay.edge_delays(time_axis, source, output, level, begin=SETTLE - PERIOD / 4,
                                               inverted=False)
    early = []
    for start, up, value in zip(inputs, rising, delays):
        if start + value < change:
            continue
        allowed = []
        for held_inputs, held_rising, held_delays in references:
            match = np.nonzero(np.abs(held_inputs - start) < PERIOD / 8)[0]
            if len(match) != 1 or held_rising[match[0]] != up:
                raise ValueError(f"a held line has no edge for the input edge at {start * 1e9:.3f} ns")
            allowed.append(held_delays[match[0]])
        if not allowed:
            raise ValueError("no held line to compare with")
        if value < min(allowed) - tolerance:
            early.append((float(start), float(value), float(min(allowed))))
    return early


def case(header, netlists, folder, before, after, phases, stop):
    """Edge counts at each level, the narrowest pulse and the early edges, for every phase of one step."""
    spice.run(deck(header, netlists, before, after, phases, stop), folder)
    return judge(folder / "wave.txt", delay.supply(header), before, after, phases)


def judge(path, vdd, before, after, phases):
    """The figures of case from a run's wave.txt."""
    data = np.loadtxt(path)
    time_axis = data[:, 0]
    if data.ndim != 2 or data.shape[1] != 2 * len(phases) + 6:
        raise ValueError(f"{path} does not hold every line")
    expected = [len(crossings(time_axis, data[:, 1], level * vdd)) for level in LEVELS]
    held = [data[:, 2 * len(phases) + column] for column in (3, 5)]
    ends = [settled(time_axis, data[:, 1], wave, vdd / 2) for wave in held]
    bound = (min(ends[0][0], ends[1][0]), min(ends[0][1], ends[1][1]))
    references = [held_edges(time_axis, data[:, 1], wave, vdd / 2) for wave in held]
    results = []
    for index in range(len(phases)):
        wave = data[:, 2 * index + 3]
        counts = [len(crossings(time_axis, wave, level * vdd)) for level in LEVELS]
        middle = crossings(time_axis, wave, vdd / 2)
        narrowest = np.diff(middle).min() if len(middle) > 1 else 0.0
        try:
            early = early_edges(time_axis, data[:, 1], wave, vdd / 2, references, SETTLE + CHANGE + phases[index])
        except ValueError as error:
            print(f"step 0x{before:02x} -> 0x{after:02x} line {index}: {error}", flush=True)
            early = None
        results.append((expected, counts, narrowest, early, bound))
    return results


def main():
    parser = argparse.ArgumentParser(description="count output edges while the code steps by one")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default="/tmp/delay_glitch")
    parser.add_argument("--phases", type=int, default=16)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--steps", default=None,
                        help="subset, for example 7f:80,80:7f, or turn for every turn-point step")
    parser.add_argument("--wrapped", default=None, help="folder of wrapped leaf netlists")
    parser.add_argument("--extracted", default=None,
                        help="folder of the drawn cells' extracted netlists (signoff extract writes build/extracted)")
    args = parser.parse_args()
    steps = parse_steps(args.steps)
    header = (ROOT / f"build/corner/{args.corner}.spice").read_text()
    stop = SETTLE + CYCLES * PERIOD + TAIL
    phases = [index * PERIOD / args.phases for index in range(args.phases)]
    began = time.time()

    # one run per step, with one line for every phase
    print(f"glitch bench at {args.corner}: {len(steps)} steps x {len(phases)} phases, "
          f"{CYCLES} strobe cycles each, drawn cells {'extracted' if args.extracted else 'from their schematics'}",
          flush=True)
    misses = early_count = 0
    worst = 0.0
    with ProcessPoolExecutor(args.jobs) as pool:
        netlists = line_netlists(args.wrapped, args.extracted)
        jobs = {step: pool.submit(case, header, netlists, Path(args.dir) / f"{step[0]:02x}_{step[1]:02x}",
                                  *step, phases, stop) for step in steps}
        for (before, after), job in jobs.items():
            for phase, (expected, counts, narrowest, early, bound) in zip(phases, job.result()):
                miss = counts != expected or early is None
                misses += miss
                early = early or []
                early_count += len(early)
                worst = max([worst] + [allowed - value for _, value, allowed in early])
                print(f"step 0x{before:02x} -> 0x{after:02x} phase {phase * 1e12:4.0f} ps "
                      f"edges_in = {expected[1]} edges_out_20_50_80 = {counts} "
                      f"narrowest_ps = {narrowest * 1e12:.0f} "
                      f"least_delay_rise_fall_ps = {bound[0] * 1e12:.0f} {bound[1] * 1e12:.0f} "
                      f"early = {len(early)}{'  MISS' if miss else ''}{'  EARLY' if early else ''}", flush=True)
                for start, value, allowed in early:
                    print(f"    early edge: input at {start * 1e9:.3f} ns, {value * 1e12:.1f} ps "
                          f"against {allowed * 1e12:.1f} ps", flush=True)

    print(f"cases = {len(steps) * len(phases)}")
    print(f"misses = {misses}")
    print(f"early_edges = {early_count}")
    print(f"early_ps = {worst * 1e12:.2f}")
    print(f"wall_s = {time.time() - began:.0f}")
    return 1 if misses or early_count else 0


if __name__ == "__main__":
    sys.exit(main())
