#!/usr/bin/env python3
"""Composed delay bench"""

import argparse
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from mulstro import spice  # noqa: E402

# stepped sweep, which the glitch, drawn-cell and isolated-read benches take from here
from mulstro.delay import (LOAD, PERIOD, START, change_time, check_pairing, code_delays, code_sources,  # noqa: E402,F401
                           crossings, edge_delays, initial, listing, netlists, pwl, schedule, strobe_source,
                           summary, supply, sweep)

LEVELS = ["spice/delay_line.sp"]
CELLS = 16
EDGE = 50e-12
STEP = "20p"

# holds in half periods: the top code fills the longest line, each fine code passes at least one
# edge of each direction through the tail, and code 0 lets the selects settle after the jump
HOLD_TOP = 16
HOLD_FINE = 4
HOLD_ZERO = 24

# measured edges start this long after their code's change at the source
GUARD = 0.15e-9
SETTLE = 6.0e-9

# After the jump the code-0 tail is taken only from edges that enter r0 TAIL_SETTLE after the fine
# bits and half cell selects last came within a tenth of the supply of their new level. The c4
# window holds them for 6.5 ns at ss after 248 to 0, and the fine stage still lets edges through up
# to 6 ps early for about 1 ns after its bits fall.
DECODER = ["xline.fine0", "xline.fine1", "xline.fine2", "xline.pass_half", "xline.turn_half"]
SETTLED = 0.1
TAIL_SETTLE = 1.2e-9

# Within a hold, the means of the last two groups of four edges on a segment, or the last two
# edges on the tail, must agree this closely. The 20 ps time step alone moves single edges by up
# to about 3 ps, and the jump spoils an edge by tens of picoseconds.
STEADY = 3e-12
TAIL_STEADY = 5e-12
AVERAGE = 8

# ngspice restarts its integration at each code change, which lengthens an edge that is on a
# segment then or enters it shortly after by up to 4 ps, so such edges are left out of a segment.
QUIET = 0.3e-9

# Each cell's forward delay is split at its inner node (inverted), which only its own output
# inverter loads. The way into it depends on whether the cell itself turns, and the way out on
# whether the next cell turns, so a cell that passes before a turning cell takes each half from
# the run in which that condition holds.
INNER = [f"xline.xchain.xcell{index}.forward" for index in range(CELLS - 1)]

TOP_CODES = list(range(255, 247, -1))
LOW_CODES = list(range(0, 8))


def plan():
    """Codes of the run with the half period at which each starts, and the run's end in half periods."""
    steps, half = [], 0
    for code in TOP_CODES + LOW_CODES:
        steps.append((code, half))
        half += HOLD_TOP if code == 255 else HOLD_ZERO if code == 0 else HOLD_FINE
    return steps, half


def chain_nodes():
    """Probed nodes of the line: input, forward and return taps, half cell, fine stage and strobe."""
    nodes = ["in"] + [f"xline.xchain.x{index}" for index in range(1, CELLS)]
    nodes += [f"xline.xchain.r{index}" for index in range(CELLS)]
    nodes += ["xline.xchain.hout", "out", "strobe"]
    return nodes + INNER + DECODER


def deck(header_path, vdd, netlists, steps, halves):
    """The line on a running strobe through its source impedance, with its code stepped as planned.

    The jump from 255 to 0 is a bench stimulus of this measurement, never a code change of the
    aligner. It changes every coarse select at once with edges in flight, so after it only edges
    that enter a segment SETTLE after the jump are measured, and the hold's last edges of each
    direction must agree, so an edge cut, doubled or slowed by the jump is never taken.
    """
    stop = change_time(halves) + EDGE
    lines = ["* composed delay bench", f".include {Path(header_path).resolve()}"]
    lines += [f".include {Path(name).resolve()}" for name in netlists]
    lines += ["Vdd vdd 0 {vdd}", "Vss vss 0 0"]

    # strobe through the source impedance
    lines += strobe_source(vdd, int(stop / PERIOD) + 1)

    # code bits through the source impedance, changing between strobe edges at the input
    sources, pins = code_sources(vdd, steps)
    lines += sources
    lines += [f"Xline in out {' '.join(pins)} vdd vss delay_line",
              "Xphases out strobe strobe_b vdd vss strobe_phases"]

    # start from the operating point at code 255 with the strobe low
    probes = " ".join(f"v({node})" for node in chain_nodes())
    lines += [".options klu", f".tran {STEP} {stop:.6g}", ".control", "set num_threads=1",
              "set wr_singlescale", "set wr_vecnames", "run", f"wrdata wave.txt {probes}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_waves(path, nodes):
    """Time axis and each node's wave from a wrdata file with one time column and vector names."""
    path = Path(path)
    with path.open() as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names):
        raise ValueError(f"{path} is not a table of {len(names)} named columns")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a non-finite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"the time axis of {path} does not increase")
    columns = {name.lower(): index for index, name in enumerate(names)}
    waves = {}
    for node in nodes:
        key = f"v({node})"
        if key not in columns:
            raise ValueError(f"{path} has no column {key}")
        waves[node] = data[:, columns[key]]
    return data[:, 0], waves


def follow(edges, start, end, steady=None, needed=8, quiet=()):
    """Rising and falling delay along a path of probed nodes, from edges that enter after start and leave before end.

    edges holds the (times, rising) crossings of each node along the path, none of which inverts.
    Each edge is followed hop by hop to the next crossing of the next node, which must go the same
    way and come within half a strobe period. The result is the mean of the last AVERAGE edges of
    each direction, which evens out the time step's scatter. Edges that start less than QUIET after
    one of the times in quiet, or are on the path at that time, are left out. With steady, the path
    needs at least needed edges of each direction, and the mean of the last needed/2 must agree
    within steady with the needed/2 before them.
    """
    if len(edges) < 2:
        raise ValueError("a path needs two nodes")
    delays = {True: [], False: []}
    for when, up in zip(*edges[0]):
        if when < start:
            continue
        arrival = when
        for times, rising in edges[1:]:
            later = np.nonzero(times > arrival)[0]
            if not len(later) or times[later[0]] > end:
                arrival = None
                break
            hop = times[later[0]] - arrival
            if bool(rising[later[0]]) != bool(up) or hop >= PERIOD / 2:
                raise ValueError(f"the edge at {when * 1e9:.3f} ns goes the wrong way or takes more than "
                                 "half a strobe period over one hop")
            arrival = times[later[0]]
        if arrival is not None and not any(when - QUIET <= instant <= arrival for instant in quiet):
            delays[bool(up)].append(arrival - when)
    least = needed if steady is not None else 1
    if len(delays[True]) < least or len(delays[False]) < least:
        raise ValueError(f"{len(delays[True])} rising and {len(delays[False])} falling edges "
                         f"between {start * 1e9:.2f} and {end * 1e9:.2f} ns")
    if steady is not None:
        span = max(least // 2, 1)
        for up in (True, False):
            last = np.mean(delays[up][-span:])
            before = np.mean(delays[up][-2 * span:-span])
            if abs(last - before) > steady:
                raise ValueError(f"the {'rising' if up else 'falling'} delay still moves between "
                                 f"{start * 1e9:.2f} and {end * 1e9:.2f} ns")
    return tuple(float(np.mean(delays[up][-AVERAGE:])) for up in (True, False))


def decoder_settled(time_axis, waves, vdd, code, start, end):
    """Last time between start and end at which a fine bit or half cell select was off its level for code.

    Each node must reach the level of its code by the end, or the decoder never settled in the hold.
    """
    levels = {"xline.fine0": code & 1, "xline.fine1": code >> 1 & 1, "xline.fine2": code >> 2 & 1,
              "xline.pass_half": code >> 3 & 1, "xline.turn_half": 1 - (code >> 3 & 1)}
    inside = (time_axis >= start) & (time_axis <= end)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"no samples in the hold of code {code}")
    settled = start
    for node in DECODER:
        off = np.abs(waves[node] - vdd * levels[node]) > SETTLED * vdd
        if off[inside][-1]:
            raise ValueError(f"{node} is not at the level of code {code} at {end * 1e9:.2f} ns")
        moving = np.nonzero(inside & off)[0]
        if len(moving):
            settled = max(settled, float(time_axis[moving[-1]]))
    return settled


def measure(time_axis, waves, vdd, steps, halves):
    """Every segment's rising and falling delay from the run's waves.

    The hold at 255 (with the fine steps after it) gives the forward delay of every cell with the
    next passing, the return delays and the top cell's turn. The run at coarse code 0 gives every
    turn and every forward delay with the next cell turning. The forward delay of a cell that passes
    before a turning cell is taken in two halves at its inner node: the way in from the hold at 255,
    where the cell passes, and the way out from the run at code 0, where the next cell turns. Each
    fine code gives the tail from r0
    through the half cell and fine stage to the strobe, with the half cell passing (248 to 255) or
    turning (0 to 7).
    """
    edges = {node: crossings(time_axis, wave, vdd / 2) for node, wave in waves.items()}

    # turn the inverted inner nodes around, so every hop goes the way of its input
    for node in INNER:
        times, rising = edges[node]
        edges[node] = (times, ~rising)
    changes = {code: change_time(half) for code, half in steps}
    ends = {code: change_time(half) for (code, _), (_, half) in zip(steps, steps[1:] + [(None, halves)])}
    jump, stop = changes[0], ends[LOW_CODES[-1]]
    forward = ["in"] + [f"xline.xchain.x{index}" for index in range(1, CELLS)]
    back = [f"xline.xchain.r{index}" for index in range(CELLS)]
    instants = [changes[code] for code, _ in steps[1:]]

    def between(first, second, start, end, steady=STEADY, through=(), needed=8, quiet=instants):
        try:
            return follow([edges[node] for node in (first, *through, second)], start, end, steady, needed, quiet)
        except ValueError as error:
            raise ValueError(f"{first} to {second}: {error}") from None

    found = {
        "forward_pass": [between(forward[index], forward[index + 1], 0.0, jump) for index in range(CELLS - 1)],
        "return": [between(back[index + 1], back[index], 0.0, jump) for index in range(CELLS - 1)],
        "turn_top": between(forward[CELLS - 1], back[CELLS - 1], 0.0, jump),
        "forward_turn": [between(forward[index], forward[index + 1], jump + SETTLE, stop)
                         for index in range(CELLS - 1)],
        "turn": [between(forward[index], back[index], jump + SETTLE, stop) for index in range(CELLS)],
        "forward_in": [between(forward[index], INNER[index], 0.0, jump) for index in range(CELLS - 1)],
        "forward_out": [between(INNER[index], forward[index + 1], jump + SETTLE, stop) for index in range(CELLS - 1)],
        "tail_pass": {}, "tail_turn": {},
    }

    # tail of each fine code in its own hold, the holds steady at 255 and after the jump
    first = edges[back[0]][0]
    if len(first) < 3:
        raise ValueError(f"{back[0]} has {len(first)} edges")
    for code, _ in steps:
        start = changes[code] + GUARD
        settled = decoder_settled(time_axis, waves, vdd, code, changes[code], ends[code])
        if code == 0:
            start = max(changes[code] + SETTLE, settled + TAIL_SETTLE)

        # Skip the first edge of each direction, which can run 2 ps slow after the static start.
        if code == steps[0][0]:
            start = max(start, first[2])
        steady = TAIL_STEADY if code in (0, 255) else None
        tail = between(back[0], "strobe", start, ends[code], steady, ("xline.xchain.hout", "out"), 2, ())
        found["tail_pass" if code >> 3 & 1 else "tail_turn"][code & 7] = tail
    return found


def add(*pairs):
    return (sum(pair[0] for pair in pairs), sum(pair[1] for pair in pairs))


def compose(found):
    """Rising and falling delay of every code from the measured segments.

    At coarse code k the edge runs forward through cells 0 to k-1, turns in cell k and returns
    through cells k-1 to 0, then through the half cell and the fine stage. Cell k-1 passes and cell
    k turns, so the forward delay of cell k-1 is its way in from the hold at 255 and its way out
    from the run at code 0. The top cell turns in the hold at 255 as well, so coarse code 15 is
    taken from that hold alone.
    """
    for name, count in (("forward_pass", CELLS - 1), ("forward_turn", CELLS - 1), ("forward_in", CELLS - 1),
                        ("forward_out", CELLS - 1), ("return", CELLS - 1), ("turn", CELLS)):
        if len(found.get(name, [])) != count:
            raise ValueError(f"{name} needs {count} delays")
    for name in ("tail_pass", "tail_turn"):
        if sorted(found.get(name, {})) != list(range(8)):
            raise ValueError(f"{name} needs fine codes 0 to 7")
    if "turn_top" not in found:
        raise ValueError("the top cell's turn is missing")
    values = [pair for name in ("forward_pass", "forward_turn", "forward_in", "forward_out", "return", "turn")
              for pair in found[name]] + [found["turn_top"]]
    values += list(found["tail_pass"].values()) + list(found["tail_turn"].values())
    if any(len(pair) != 2 or not all(np.isfinite(pair)) or min(pair) <= 0 for pair in values):
        raise ValueError("a segment delay is missing, not finite or not positive")

    delays = {}
    for code in range(256):
        coarse, half, fine = code >> 4, code >> 3 & 1, code & 7
        if coarse == CELLS - 1:
            path = found["forward_pass"] + [found["turn_top"]]
        else:
            path = found["forward_pass"][:max(coarse - 1, 0)]
            path += found["forward_in"][coarse - 1:coarse] + found["forward_out"][coarse - 1:coarse]
            path += [found["turn"][coarse]]
        path += found["return"][:coarse]
        path.append(found["tail_pass" if half else "tail_turn"][fine])
        delays[code] = add(*path)
    return delays


def report(found, delays, seconds):
    """Print every code's delay, then the figures as name = number lines."""
    means, figures = listing(delays)
    print(f"delay_0_ps = {means[0] * 1e12:.1f}")
    print(f"delay_255_ps = {means[255] * 1e12:.1f}")
    print(f"range_ps = {figures['range_ps']:.2f}")
    print(f"step_ps = {figures['step_ps']:.2f}")
    print(f"step_code = {figures['step_code']}")
    print(f"min_step_ps = {figures['min_step_ps']:.2f}")
    print(f"min_step_code = {figures['min_step_code']}")
    for code, value in sorted(figures["boundaries"].items()):
        print(f"boundary_{code}_ps = {value:.2f}")
        print(f"boundary_{code}_sign = {1 if value > 0 else -1}")
    boundaries = list(figures["boundaries"].values())
    print(f"boundary_min_ps = {min(boundaries):.2f}")
    print(f"boundary_max_ps = {max(boundaries):.2f}")
    print(f"boundary_negative = {figures['boundary_negative']}")
    print(f"fine_share_min = {figures['share_min']:.3f}")
    print(f"fine_share_max = {figures['share_max']:.3f}")

    # the forward delay's rise where the next cell turns
    rise = [(turned[0] + turned[1] - passing[0] - passing[1]) / 2
            for turned, passing in zip(found["forward_turn"], found["forward_pass"])]
    print(f"forward_turn_rise_min_ps = {min(rise[:-1]) * 1e12:.2f}")
    print(f"forward_turn_rise_max_ps = {max(rise[:-1]) * 1e12:.2f}")
    print(f"cpu_s = {seconds:.0f}")


def run(header_path, netlists, folder):
    """One transient, its segments and every code's composed delay, with the CPU time of ngspice."""
    header_path, folder = Path(header_path), Path(folder)
    vdd = supply(header_path.read_text())
    steps, halves = plan()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(deck(header_path, vdd, netlists, steps, halves), folder, timeout=1800)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    time_axis, waves = read_waves(folder / "wave.txt", chain_nodes())
    if time_axis[-1] < change_time(halves):
        raise ValueError("the run ends before the last code's edges")
    found = measure(time_axis, waves, vdd, steps, halves)
    return found, compose(found), seconds


def main():
    parser = argparse.ArgumentParser(description="every code's delay composed from one transient")
    parser.add_argument("corner", nargs="?", default=os.environ.get("SIGNOFF_CORNER", "tt"),
                        help="corner header under build/corner when run by hand")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="corner header file")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="one file that holds every leaf cell")
    parser.add_argument("--wrapped", default=None, help="folder of wrapped leaf netlists")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()
    header = Path(args.header) if args.header else ROOT / "build" / "corner" / f"{args.corner}.spice"
    folder = Path(args.dir or ROOT / "build" / "delay" / args.corner)
    if args.netlist:
        files = [Path(args.netlist)] + [ROOT / level for level in LEVELS]
    else:
        files = netlists(args.wrapped, phases=True)

    # one transient, then the composition
    print(f"composed delay bench from {header}, run in {folder}", flush=True)
    began = time.process_time()
    try:
        found, delays, seconds = run(header, files, folder)
        report(found, delays, seconds)
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"delay bench failed: {error}", file=sys.stderr)
        return 1
    print(f"script_cpu_s = {time.process_time() - began:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
