"""Stepped delay sweep of the strobe delay line"""

import argparse
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

from mulstro import spice

ROOT = Path(__file__).resolve().parents[1]

LEVELS = ["spice/delay_line.sp"]
PERIOD = 1e-9
EDGE = 50e-12
START = 0.5e-9
STEP = "20p"

# half periods each code is held, by the part of the line that a step moves
HOLD_FINE = 3
HOLD_HALF = 8
HOLD_COARSE = 14

# holds and fill of a sweep with at most one coarse step, in half periods and half periods a code
# A turn-point step keeps the fine code at 7 for up to 5 ns at ss (delay_settle), so it holds 7 ns.
SHORT_HOLDS = (3, 6, 14)
SHORT_FILL = 6
SHORT_FILL_PER_CODE = 0.05

# strobe periods of the fixed-code run: the longest line fills in under 4 ns at ss
FIXED_PERIODS = 7

# output edges of a code are taken from this long before its next change to a little after
WINDOW = 1.1e-9
GRACE = 0.05e-9

# restoring buffer at the line's output and the two phase stages behind it
LOAD = """.subckt delay_load in out vdd vss
XMN out in vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMP out in vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMTN true out vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
XMTP true out vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 m=1
XMCN complement out vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMCP complement out vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XCout out vss cparasitic C=3f
XCtrue true vss cparasitic C=2f
XCcomplement complement vss cparasitic C=2f
.ends"""


def netlists(wrapped=None, phases=False):
    """Wrapped delay leaf cells (and the strobe phases where asked) and the SPICE levels above them."""
    folder = Path(wrapped) if wrapped else ROOT / "build" / "wrapped"
    cells = sorted(folder.glob("delay_*.spice"))
    if not cells:
        raise spice.SimulationError(f"no wrapped delay cells in {folder}")
    if phases:
        cells.append(folder / "strobe_phases.spice")
        if not cells[-1].exists():
            raise spice.SimulationError(f"no wrapped strobe_phases in {folder}")
    return cells + [ROOT / level for level in LEVELS]


def supply(header):
    found = re.search(r"(?m)^\.param\s+vdd\s*=\s*([0-9.]+)", header)
    if not found:
        raise ValueError("the corner header sets no vdd")
    return float(found[1])


def initial(instance, code, vdd, chains=("xchain",)):
    """.ic line for one line at code with its input low.

    The slow turn selects and the settling window's RC lines take nanoseconds to settle from zero, and
    the chain would need one full delay.
    """
    coarse, levels = code >> 4, []
    for bit in range(4):
        levels.append((f"{instance}.xdecode.early{bit}", coarse >> bit & 1))
        levels.append((f"{instance}.xdecode.xearly{bit}.yb", not coarse >> bit & 1))
    for bit in (3, 4):
        levels.append((f"{instance}.xdecode.xsettle.ramp{bit}", not code >> bit & 1))
    selects = [(str(cell), coarse > cell) for cell in range(15)] + [("_half", bool(code >> 3 & 1))]
    for name, passing in selects:
        levels += [(f"{instance}.pass{name}", passing), (f"{instance}.turn{name}", not passing),
                   (f"{instance}.xdecode.select{name}", not passing),
                   (f"{instance}.xdecode.xselect{name}.release", passing)]
    for chain in (f"{instance}.{name}" for name in chains):
        for cell in [f"xcell{index}" for index in range(16)] + ["xhalf"]:
            levels += [(f"{chain}.{cell}.{node}", True) for node in ("forward", "turned", "returned")]
        levels += [(f"{chain}.x{index}", False) for index in range(1, 17)]
        levels += [(f"{chain}.r{index}", False) for index in range(16)]
        levels += [(f"{chain}.h", False), (f"{chain}.hout", False), (f"{chain}.xfine.mid", True)]
    return ".ic " + " ".join(f"v({node})={vdd if high else 0}" for node, high in levels)


def hold(before, after, holds=None):
    """Half periods to hold after a single step, long enough for the part of the line it moves."""
    fine, half_cell, coarse = holds or (HOLD_FINE, HOLD_HALF, HOLD_COARSE)
    if abs(after - before) != 1:
        raise ValueError(f"codes {before} and {after} are not one step apart")
    moved = before ^ after
    if moved >> 4:
        return coarse
    if moved >> 3:
        return half_cell
    return fine


def schedule(codes, holds=None, fill=None):
    """Codes in single steps with the half period at which each starts; the first also fills the line."""
    codes = list(codes)
    if not codes:
        raise ValueError("no codes to step through")
    if any(not 0 <= code <= 255 for code in codes):
        raise ValueError("codes run from 0 to 255")
    plan = [(codes[0], 0)]
    half = 8 + HOLD_COARSE if fill is None else fill
    for before, after in zip(codes, codes[1:]):
        plan.append((after, half))
        half += hold(before, after, holds)
    return plan, half


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in points) + ")"


def strobe_source(vdd, periods):
    """Strobe through the source impedance, its edges centred on each half period."""
    points = [(0, 0)]
    for cycle in range(periods):
        rise = START + cycle * PERIOD
        points += [(rise - EDGE / 2, 0), (rise + EDGE / 2, vdd),
                   (rise + PERIOD / 2 - EDGE / 2, vdd), (rise + PERIOD / 2 + EDGE / 2, 0)]
    return [f"Vin source 0 {pwl(points)}", "Rin source in 50"]


def code_sources(vdd, plan):
    """Code bits through the source impedance, each changing at change_time of its half period."""
    lines, pins = [], []
    for bit in range(7, -1, -1):
        level = plan[0][0] >> bit & 1
        points = [(0, vdd * level)]
        for code, half in plan[1:]:
            if (code >> bit & 1) != level:
                when = change_time(half)
                points += [(when - EDGE / 2, vdd * level), (when + EDGE / 2, vdd * (1 - level))]
                level = 1 - level
        lines += [f"Vc{bit} code{bit} 0 {pwl(points)}", f"Rc{bit} code{bit} c{bit} 50"]
        pins.append(f"c{bit}")
    return lines, pins


def change_time(half):
    """A code changes a quarter period after a strobe edge at the line's input, midway to the next."""
    return START + (half / 2 + 0.25) * PERIOD


def deck(header, netlists, plan, halves, phases=False):
    """One line on a running strobe, its code stepped by one at a time between strobe edges.

    The line drives the restoring buffer and phase stages, written out here, or with phases the
    strobe_phases cell itself, whose true phase is then the probed strobe.
    """
    vdd = supply(header)
    periods = halves // 2 + 1
    stop = change_time(halves) + GRACE
    lines = ["* delay line on a running strobe", header]
    lines += [f".include {Path(name).resolve()}" for name in netlists]
    lines += [LOAD, "Vdd vdd 0 {vdd}", "Vss vss 0 0"]

    # strobe through the source impedance, edges centred on each half period
    lines += strobe_source(vdd, periods)

    # code bits through the source impedance
    first = plan[0][0]
    sources, pins = code_sources(vdd, plan)
    lines += sources
    load = "Xphases out strobe strobe_b vdd vss strobe_phases" if phases else "Xload out strobe vdd vss delay_load"
    lines += [f"Xline in out {' '.join(pins)} vdd vss delay_line", load, initial("xline", first, vdd)]

    # start from the .ic levels, which is far cheaper than an operating point
    lines += [".options klu", f".tran {STEP} {stop:.6g} uic", ".control", "set num_threads=1", "run",
              "wrdata wave.txt v(in) v(strobe)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossings(time_axis, wave, level):
    """Interpolated times and directions (True rising) at which wave crosses level."""
    above = wave >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time_axis[index] + fraction * (time_axis[index + 1] - time_axis[index]), above[index + 1]


def edge_delays(time_axis, source, output, level, begin=0.0, inverted=True):
    """Input time, input direction and delay of every strobe edge that reached the output.

    Crossings before begin (the output settling from the initial levels) are left out. The n-th
    output edge belongs to the n-th input edge; a lost, extra or wrong-way edge is an error.
    """
    time_axis = np.asarray(time_axis, dtype=float)
    source = np.asarray(source, dtype=float)
    output = np.asarray(output, dtype=float)
    if time_axis.ndim != 1 or time_axis.size < 2 or source.shape != time_axis.shape or output.shape != time_axis.shape:
        raise ValueError("time, input and output must be one-dimensional and of one length")
    if not (np.all(np.isfinite(time_axis)) and np.all(np.isfinite(source)) and np.all(np.isfinite(output))):
        raise ValueError("a waveform holds a non-finite value")
    if np.any(np.diff(time_axis) <= 0):
        raise ValueError("the time axis must increase")
    inputs, input_rising = crossings(time_axis, source, level)
    outputs, output_rising = crossings(time_axis, output, level)
    inputs, input_rising = inputs[inputs >= begin], input_rising[inputs >= begin]
    outputs, output_rising = outputs[outputs >= begin], output_rising[outputs >= begin]
    if not len(inputs):
        raise ValueError("the input never crosses the level")
    if len(outputs) > len(inputs):
        raise ValueError(f"{len(outputs)} output edges for {len(inputs)} input edges")
    if not len(outputs):
        raise ValueError("no edge reached the output")
    expected = ~input_rising[:len(outputs)] if inverted else input_rising[:len(outputs)]
    wrong = np.nonzero(output_rising != expected)[0]
    if len(wrong):
        raise ValueError(f"output edge {wrong[0]} at {outputs[wrong[0]] * 1e9:.3f} ns goes the wrong way")
    delays = outputs - inputs[:len(outputs)]
    if np.any(delays <= 0):
        raise ValueError("an output edge precedes its input edge")
    return inputs[:len(outputs)], input_rising[:len(outputs)], delays


def code_delays(inputs, rising, delays, plan, halves, window=WINDOW, average=1):
    """Rising and falling delay of every code, from the last edges before its next step.

    Each code's edges are the output crossings from window before the code changes again to GRACE
    after it, which the fine stage's output has passed before the change. Each delay is the mean of
    the last average rising or falling edges among them.
    """
    inputs, rising, delays = (np.asarray(values) for values in (inputs, rising, delays))
    if not (inputs.shape == rising.shape == delays.shape) or inputs.ndim != 1:
        raise ValueError("inputs, directions and delays must be one-dimensional and of one length")
    outputs = inputs + delays
    ends = [change_time(half) for _, half in plan[1:]] + [change_time(halves)]
    result = {}
    for (code, _), end in zip(plan, ends):
        inside = (outputs >= end - window) & (outputs < end + GRACE)
        up = np.nonzero(inside & rising)[0]
        down = np.nonzero(inside & ~rising)[0]
        if len(up) < average or len(down) < average:
            raise ValueError(f"code {code}: {len(up)} rising and {len(down)} falling edges in its window")
        if code in result:
            raise ValueError(f"code {code} appears twice")
        result[code] = (float(np.mean(delays[up[-average:]])), float(np.mean(delays[down[-average:]])))
    return result


def summary(delays):
    """Range, signed steps, boundary steps and fine-to-coarse shares of delays (seconds) by code."""
    if not delays:
        raise ValueError("no delays")
    codes = sorted(delays)
    if codes != list(range(codes[0], codes[-1] + 1)):
        raise ValueError("the codes must be contiguous")
    values = [delays[code] for code in codes]
    if any(not np.isfinite(value) for value in values):
        raise ValueError("a delay is not finite")
    if len(codes) < 2:
        raise ValueError("a summary needs at least two codes")
    steps = {code: delays[code + 1] - delays[code] for code in codes[:-1]}
    worst = max(steps, key=lambda code: steps[code])
    least = min(steps, key=lambda code: steps[code])
    boundaries = {code: steps[code] for code in steps if code % 8 == 7}
    result = {
        "range_ps": (values[-1] - values[0]) * 1e12,
        "step_ps": steps[worst] * 1e12, "step_code": worst,
        "min_step_ps": steps[least] * 1e12, "min_step_code": least,
        "boundaries": {code: value * 1e12 for code, value in boundaries.items()},
        "boundary_negative": sum(value < 0 for value in boundaries.values()),
        "boundary_count": len(boundaries),
    }

    # fine range over the coarse step that follows it, for every whole coarse cell
    shares = {}
    for code in codes:
        if code % 8 == 0 and code + 8 in delays:
            coarse = delays[code + 8] - delays[code]
            if coarse <= 0:
                raise ValueError(f"the coarse step at code {code} is not positive")
            shares[code] = (delays[code + 7] - delays[code]) / coarse
    result["shares"] = shares
    if shares:
        result["share_min"] = min(shares.values())
        result["share_max"] = max(shares.values())
        coarse_steps = [(delays[code + 8] - delays[code]) * 1e12 for code in shares]
        result["coarse_min_ps"], result["coarse_max_ps"] = min(coarse_steps), max(coarse_steps)
        result["coarse_mean_ps"] = sum(coarse_steps) / len(coarse_steps)
    return result


def stepped(header, netlists, folder, first, last, holds=None, fill=None, phases=False, window=WINDOW, average=1):
    """Rising and falling delay at every code from first to last, one stepped transient."""
    plan, halves = schedule(range(first, last + 1), holds, fill)
    folder = Path(folder)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(deck(header, netlists, plan, halves, phases), folder, timeout=7200)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    data = np.loadtxt(folder / "wave.txt")
    if data.ndim != 2 or data.shape[1] < 4:
        raise spice.SimulationError(f"wave.txt in {folder} is not four columns")
    vdd = supply(header)
    inputs, rising, delays = edge_delays(data[:, 0], data[:, 1], data[:, 3], vdd / 2, begin=START - EDGE,
                                         inverted=not phases)
    found = code_delays(inputs, rising, delays, plan, halves, window, average)
    check_pairing(found, first, delays[:2], rising[:2])
    return found, seconds


def check_pairing(found, first, early_delays, early_rising):
    """Fail where a whole strobe pulse was lost or added, which shifts every later delay by a period.

    The first edges of the run must match the first code's settled delay, and no single step may
    come near a strobe period.
    """
    for delay, up in zip(early_delays, early_rising):
        settled = found[first][0 if up else 1]
        if abs(delay - settled) > PERIOD / 4:
            raise ValueError(f"the first {'rising' if up else 'falling'} edge took {delay * 1e12:.0f} ps "
                             f"against {settled * 1e12:.0f} ps settled: a pulse was lost or added at the start")
    codes = sorted(found)
    for before, after in zip(codes, codes[1:]):
        for index in (0, 1):
            if abs(found[after][index] - found[before][index]) > PERIOD / 4:
                raise ValueError(f"the delay jumps by a period share from code {before} to {after}: "
                                 "a strobe pulse was lost or added")


def fixed_deck(header, netlists, codes, periods):
    """One line for each code, its code tied, all on one running strobe."""
    vdd = supply(header)
    lines = ["* delay lines at fixed codes on a running strobe", header]
    lines += [f".include {Path(name).resolve()}" for name in netlists]
    lines += [LOAD, "Vdd vdd 0 {vdd}", "Vss vss 0 0"]
    lines += strobe_source(vdd, periods)
    probes = ["v(in)"]
    for code in codes:
        bits = " ".join("vdd" if code >> bit & 1 else "vss" for bit in range(7, -1, -1))
        lines += [f"Xline{code} in out{code} {bits} vdd vss delay_line",
                  f"Xload{code} out{code} strobe{code} vdd vss delay_load", initial(f"xline{code}", code, vdd)]
        probes.append(f"v(strobe{code})")
    lines += [f".tran {STEP} {START + periods * PERIOD:.6g} uic", ".control", "run",
              f"wrdata wave.txt {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def fixed(header, netlists, folder, codes, periods=FIXED_PERIODS):
    """Rising and falling delay at each code from its own line with the code tied, one transient."""
    folder = Path(folder)
    spice.run(fixed_deck(header, netlists, codes, periods), folder, timeout=7200)
    data = np.loadtxt(folder / "wave.txt")
    if data.ndim != 2 or data.shape[1] != 2 * (len(codes) + 1):
        raise spice.SimulationError(f"wave.txt in {folder} does not hold every line")
    vdd = supply(header)
    result = {}
    for index, code in enumerate(codes):
        inputs, rising, delays = edge_delays(data[:, 0], data[:, 1], data[:, 2 * index + 3], vdd / 2,
                                             begin=START - EDGE)
        if len(delays) < 4:
            raise ValueError(f"code {code}: the line did not fill in {periods} strobe periods")

        # the last two periods must agree, or the line had not settled
        if abs(delays[-1] - delays[-3]) > 0.5e-12 or abs(delays[-2] - delays[-4]) > 0.5e-12:
            raise ValueError(f"code {code}: delay still moving at the end of the run")
        last = {bool(rising[-1]): delays[-1], bool(rising[-2]): delays[-2]}
        result[code] = (float(last[True]), float(last[False]))
    return result


def sweep(header: str, netlists: list[Path], folder: Path, codes: list[int]) -> dict[int, float]:
    """Delay in seconds from the line's input to the restoring buffer's output at each code.

    The line runs on a 1 GHz strobe in one ngspice session. Codes that run without a gap are
    stepped one at a time on one line, as the aligner steps them; scattered codes each get a line of
    their own with the code tied, which costs far less than stepping through every code between them.
    A run with at most one coarse step gets the short holds and a fill that grows with its first
    code, which give the same delays as the bench's own holds within 0.3 ps.
    """
    codes = sorted(set(codes))
    if codes == list(range(codes[0], codes[-1] + 1)):
        coarse_steps = sum(1 for code in codes[:-1] if (code ^ (code + 1)) >> 4)
        if coarse_steps <= 1:
            fill = SHORT_FILL + int(SHORT_FILL_PER_CODE * codes[0])
            found, _ = stepped(header, netlists, folder, codes[0], codes[-1], SHORT_HOLDS, fill)
        else:
            found, _ = stepped(header, netlists, folder, codes[0], codes[-1])
    else:
        found = fixed(header, netlists, folder, codes)
    return {code: (found[code][0] + found[code][1]) / 2 for code in codes}


def listing(found):
    """Print every code's delay, boundary step and fine share; return the mean delays and their summary."""
    delays = {code: (rise + fall) / 2 for code, (rise, fall) in found.items()}
    figures = summary(delays)
    for code, (rise, fall) in sorted(found.items()):
        print(f"code {code:3d} delay {delays[code] * 1e12:8.1f} ps  rise {rise * 1e12:8.1f}  fall {fall * 1e12:8.1f}")
    for code, value in sorted(figures["boundaries"].items()):
        print(f"boundary {code:3d} to {code + 1:3d}: {value:+7.2f} ps  {'negative' if value < 0 else 'positive'}")
    for code, share in sorted(figures["shares"].items()):
        print(f"fine share at code {code:3d}: {share:.3f}")
    return delays, figures


def report(found, seconds):
    delays, figures = listing(found)
    codes = sorted(found)
    print(f"delay_0_ps = {delays[codes[0]] * 1e12:.1f}")
    print(f"range_ps = {figures['range_ps']:.2f}")
    print(f"step_ps = {figures['step_ps']:.2f}")
    print(f"step_code = {figures['step_code']}")
    print(f"min_step_ps = {figures['min_step_ps']:.2f}")
    print(f"min_step_code = {figures['min_step_code']}")
    print(f"boundary_negative = {figures['boundary_negative']}")
    print(f"boundary_count = {figures['boundary_count']}")
    if figures["shares"]:
        print(f"coarse_step_ps = {figures['coarse_mean_ps']:.2f}")
        print(f"coarse_min_ps = {figures['coarse_min_ps']:.2f}")
        print(f"coarse_max_ps = {figures['coarse_max_ps']:.2f}")
        print(f"fine_share_min = {figures['share_min']:.3f}")
        print(f"fine_share_max = {figures['share_max']:.3f}")
    skew = [rise - fall for rise, fall in found.values()]
    print(f"rise_minus_fall_max_ps = {max(skew, key=abs) * 1e12:.2f}")
    print(f"cpu_s = {seconds:.0f}")


def main():
    parser = argparse.ArgumentParser(description="stepped sweep of the delay line on a running strobe, one transient")
    parser.add_argument("corner", nargs="?", default="tt", help="corner header under build/corner")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="corner header file")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="one file that holds every leaf cell")
    parser.add_argument("--wrapped", default=None, help="folder of wrapped leaf netlists")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--first", type=int, default=0)
    parser.add_argument("--last", type=int, default=255)
    parser.add_argument("--phases", action="store_true", help="load the line with the strobe_phases cell")
    args = parser.parse_args()
    header = Path(args.header) if args.header else ROOT / "build" / "corner" / f"{args.corner}.spice"
    folder = Path(args.dir or ROOT / "build" / "delay-stepped" / args.corner)
    if args.netlist:
        files = [Path(args.netlist)] + [ROOT / level for level in LEVELS]
    else:
        files = netlists(args.wrapped, args.phases)

    # step through every code on one running strobe
    print(f"delay line from {header}, codes {args.first} to {args.last} in one transient", flush=True)
    began = time.process_time()
    try:
        found, seconds = stepped(header.read_text(), files, folder, args.first, args.last, phases=args.phases)
        report(found, seconds)
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"delay bench failed: {error}", file=sys.stderr)
        return 1
    print(f"script_cpu_s = {time.process_time() - began:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
