#!/usr/bin/env python3
"""Reference DAC and reference search bench"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from mulstro import channel, measure, spice  # noqa: E402

CODES = 64
BITS = 6
PU_BITS = 7
BENCH_OHM = 240.0
CELLS = ("vref_ladder", "vref_select", "slicer", "pu_leg")
LEVELS = ("spice/driver.sp",)
PROBE_AMPS = 1e-6

# read burst, as the lane's DRAM model sends it
UI = 500e-12
DRAM_EDGE = 60e-12
DRAM_OHM = 40.0
TERM_OHM = 60.0
READ_SEED = 0x35
NEIGHBOUR_SEEDS = (0x5A, 0x2B)
PERIOD = 127
CURSORS = range(-2, 14)

# slicer threshold search
WIDE_SPAN = 0.064
WIDE_STEPS = 9
NARROW_SPAN = 0.008
NARROW_STEPS = 6
FORCE = 0.1
CLOCK_START = 1e-9
READ_AFTER = 0.6e-9
HOLD_CAP = "cap_cmim w=32e-6 l=32e-6 m=4"   # as vref_select's hold capacitor
PAD_CAP = channel.PAD + 15e-15               # pad and ESD, and the receiver's DQ wire
SOURCE_EDGE = 50e-12

# reference search in Icarus
SEARCH_LATENCY = 4
SEARCH_VALID = 24
SEARCH_PERIOD = 32
SEARCH_CYCLES = 20000
SPICE_TIMEOUT = 1200


class TapError(ValueError):
    pass


class BenchError(RuntimeError):
    pass


def progress(text):
    print(f"vref: {text}", file=sys.stderr, flush=True)


# Tap table checks and code choice

def check(voltages):
    """Return voltages as floats, or raise TapError unless they are 64 finite values rising with code."""
    if voltages is None or len(voltages) == 0:
        raise TapError("tap list is empty")
    if len(voltages) != CODES:
        raise TapError(f"tap list has {len(voltages)} entries, expected {CODES}")
    values = []
    for code, value in enumerate(voltages):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TapError(f"tap {code} is not a finite number: {value!r}")
        values.append(float(value))
    for code in range(1, CODES):
        if values[code] <= values[code - 1]:
            raise TapError(f"tap {code} ({values[code]:.6f} V) does not rise above tap {code - 1} "
                           f"({values[code - 1]:.6f} V)")
    return values


def step_mv(voltages):
    """Largest step between adjacent codes, in mV."""
    values = check(voltages)
    return 1e3 * max(values[code] - values[code - 1] for code in range(1, CODES))


def pick(voltages, target):
    """Code whose voltage lies nearest target; an exact tie goes to the lower code."""
    values = check(voltages)
    if isinstance(target, bool) or not isinstance(target, (int, float)) or not math.isfinite(target):
        raise TapError(f"target is not a finite number: {target!r}")
    return min(range(CODES), key=lambda code: (abs(values[code] - target), code))


def code_bit(bit, sweep="v(sweep)"):
    return f"(floor(({sweep} + 0.5) / {2 ** bit}) - 2 * floor(({sweep} + 0.5) / {2 ** (bit + 1)}))"


def nets(prefix, width):
    return " ".join(f"{prefix}{bit}" for bit in range(width - 1, -1, -1))


# Single-tree tap sweep for the lane

def deck(header, netlists):
    """Ladder and one selector, the code swept over all 64 values by one DC sweep."""
    taps = nets("t", CODES)
    lines = ["* vref tap sweep", header.strip()]
    lines += [f".include {Path(path).resolve()}" for path in netlists]
    lines += [
        "vvddq vddq 0 {vddq}",
        "vvdd vdd 0 {vdd}",
        f"xladder {taps} vddq 0 vref_ladder",
        f"xselect {taps} {nets('c', BITS)} vref vdd 0 vref_select",
        "* slicer input device as the load on vref",
        "xload 0 vref 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1",
        "",
        "* code bits at core levels, set from the swept code number",
        "* one warm-started sweep instead of 64 cold op runs: these take 150 Newton steps each",
        "* with gmin stepping at ff (26 s) and give the same voltages to 1 uV",
        "vsweep sweep 0 0",
    ]
    lines += [f"bcode{bit} c{bit} 0 v = {{vdd}} * {code_bit(bit)}" for bit in range(BITS)]
    lines += [
        "",
        ".control",
        "dc vsweep 0 63 1",
        "let ladder = -i(vvddq)[0]",
        "let supply = -i(vvdd)[0]",
        'echo "ladder_current = $&ladder"',
        'echo "select_supply = $&supply"',
        "let code = 0",
        "while code < 64",
        "  let tap = v(vref)[code]",
        '  echo "vref_code $&code = $&tap"',
        "  let code = code + 1",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse(log):
    """The 64 selected voltages from the log, in code order."""
    found = {}
    for code, value in re.findall(r"(?m)^vref_code\s+([-+0-9.eE]+)\s*=\s*([-+0-9.eE]+)\s*$", log):
        found[int(round(float(code)))] = float(value)
    missing = [code for code in range(CODES) if code not in found]
    if missing:
        raise spice.SimulationError(f"no vref for codes {missing[:8]}{' ...' if len(missing) > 8 else ''}")
    return [found[code] for code in range(CODES)]


def taps(header: str, netlists: list[Path], folder: Path) -> list[float]:
    """Selected reference voltage at every code, from one ngspice run in folder."""
    log = spice.run(deck(header, netlists), folder)
    return parse(log)


# DC runs: both taps with their source resistance, then the pull-up replica and the read levels

def gray_bit(bit, sweep="v(sweep)"):
    """Bit of the Gray code of the swept number, so that one code bit changes from point to point."""
    return f"abs({code_bit(bit, sweep)} - {code_bit(bit + 1, sweep)})"


def gray(number):
    return number ^ (number >> 1)


def taps_deck(header, netlist):
    """Ladder and both selectors, each loaded by its slicer's input device. The code runs
    through all 64 values in Gray order, which ends on code 32, and point 64 holds code 32 with
    1 uA drawn out of each selected tap, which gives the taps' source resistance there."""
    taps = nets("t", CODES)
    lines = ["* vref tap sweep", f".include {header}", f".include {netlist}", ".options reltol=1e-5",
             "vvddq vddq 0 {vddq}", "vvdd vdd 0 {vdd}", "vsweep sweep 0 0",
             f"xladder {taps} vddq 0 vref_ladder",
             f"xsela {taps} {nets('c', BITS)} vrefa vdd 0 vref_select",
             f"xselb {taps} {nets('c', BITS)} vrefb vdd 0 vref_select",
             "* slicer input devices as the loads: the slicers' latches would only slow each point",
             "xloada 0 vrefa 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1",
             "xloadb 0 vrefb 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1",
             "* code bits at core levels, and the probe on the last point"]
    lines += [f"bcode{bit} c{bit} 0 v = {{vdd}} * {gray_bit(bit)}" for bit in range(BITS)]
    lines += [f"bprobea vrefa 0 i = {PROBE_AMPS} * {code_bit(BITS)}",
              f"bprobeb vrefb 0 i = {PROBE_AMPS} * {code_bit(BITS)}",
              "",
              ".control",
              f"dc vsweep 0 {CODES} 1",
              "let point = 0",
              f"while point < {CODES + 1}",
              "  let a = v(vrefa)[point]",
              "  let b = v(vrefb)[point]",
              '  echo "tap_point $&point $&a $&b"',
              "  let point = point + 1",
              "end",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def parse_taps(log):
    """Tap tables in code order and the source resistance at code 32, from the tap run's log."""
    points = {}
    for fields in (line.split() for line in log.splitlines()):
        if len(fields) == 4 and fields[0] == "tap_point":
            try:
                points[int(round(float(fields[1])))] = [float(value) for value in fields[2:]]
            except ValueError:
                raise spice.SimulationError(f"tap run printed a garbled point: {' '.join(fields)}") from None
    missing = [point for point in range(CODES + 1) if point not in points]
    if missing:
        raise spice.SimulationError(f"tap run printed no values for points {missing[:8]}")
    result = {}
    for index, name in enumerate("ab"):
        table = [0.0] * CODES
        for point in range(CODES):
            table[gray(point)] = points[point][index]
        result[f"taps_{name}"] = check(table)
        ohms = (table[gray(CODES - 1)] - points[CODES][index]) / PROBE_AMPS
        if not math.isfinite(ohms) or ohms <= 0:
            raise BenchError(f"tap {name} source resistance is not positive: {ohms!r} ohm")
        result[f"ohms_{name}"] = ohms
    return result


def dc_line(name="dq_line"):
    """The DQ conductor of the channel model at DC: each section's series resistance and its
    dielectric leakage to ground. Inductors are shorts and capacitors open there, so this gives
    the read-level run the channel's DC path without its 14,000 elements."""
    out = [f".subckt {name} near far"]
    count = len(channel.sections())
    for index, (part, length) in enumerate(channel.sections()):
        here = "near" if index == 0 else f"n{index}"
        there = "far" if index == count - 1 else f"n{index + 1}"
        out.append(f"rseries{index} {here} {there} {part.r0 * length:.6g}")
        out.append(f"rleak{index} {there} 0 {1 / (part.g * length):.6g}")
    out.append(f".ends {name}")
    return "\n".join(out) + "\n"


def levels_deck(header, netlist):
    """Pull-up code 0 to 127 on the replica against the off-chip resistor, then the termination
    legs at the picked code against the DRAM's 40 ohm pull-down through the channel, as in the
    lane's read-level run. The pick (the nearer of the two codes that straddle VDDQ/2) is made in
    the deck and checked against replica_code()."""
    lines = ["* vref read levels", f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / level}" for level in LEVELS]
    lines += [dc_line().rstrip(), "vvddq vddq 0 {vddq}", "vvdd vdd 0 {vdd}", "vsweep sweep 0 0",
              "vpun pu_n 0 0",
              f"xreplica zq pu_n {nets('p', PU_BITS)} vddq 0 pu_leg",
              f"rzq zq 0 {BENCH_OHM}",
              f"xterm pad {nets('t', PU_BITS)} vddq 0 dqs_termination",
              "xline pad far dq_line",
              f"rdram far 0 {DRAM_OHM}"]
    lines += [f"bpu{bit} p{bit} 0 v = {{vddq}} * {code_bit(bit)}" for bit in range(PU_BITS)]
    lines += [f"vterm{bit} t{bit} 0 0" for bit in range(PU_BITS)]
    lines += [".control",
              f"dc vsweep 0 {2 ** PU_BITS - 1} 1",
              "let top = v(vddq)[0]",
              "let half = top / 2",
              'echo "levels_vddq = $&top"',
              "let point = 0",
              "let code = -1",
              f"while point < {2 ** PU_BITS}",
              "  let z = v(zq)[point]",
              '  echo "levels_point $&point $&z"',
              "  if point > 0",
              "    if code < 0",
              "      if z >= half",
              "        let code = point",
              "        if z - half > half - v(zq)[point - 1]",
              "          let code = point - 1",
              "        end",
              "      end",
              "    end",
              "  end",
              "  let point = point + 1",
              "end",
              'echo "levels_code = $&code"',
              "if code >= 0"]
    lines += [f"  let level = top * (floor(code / {2 ** bit}) - 2 * floor(code / {2 ** (bit + 1)}))\n"
              f"  alter vterm{bit} dc = $&level" for bit in range(PU_BITS)]
    lines += ["  op",
              "  let low = v(pad)",
              '  echo "levels_low = $&low"',
              "end",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def parse_levels(log):
    """Replica voltage at every pull-up code, the deck's pick, the read low level there, and VDDQ."""
    found = {}
    for name in ("vddq", "code", "low"):
        match = re.search(rf"(?m)^levels_{name}\s*=\s*([-+0-9.eE]+)\s*$", log)
        if not match:
            raise spice.SimulationError(f"read-level run printed no {name}")
        found[name] = float(match[1])
    points = {}
    for fields in (line.split() for line in log.splitlines()):
        if len(fields) == 3 and fields[0] == "levels_point":
            try:
                points[int(round(float(fields[1])))] = float(fields[2])
            except ValueError:
                raise spice.SimulationError(f"read-level run printed a garbled point: {' '.join(fields)}") from None
    count = 2 ** PU_BITS
    missing = [point for point in range(count) if point not in points]
    if missing:
        raise spice.SimulationError(f"read-level run printed no values for points {missing[:8]}")
    replica = [points[code] for code in range(count)]
    code = replica_code(replica, found["vddq"])
    if code != int(round(found["code"])):
        raise BenchError(f"read-level run set the termination to code {found['code']:.0f}, not {code}")
    return {"vddq": found["vddq"], "replica": replica, "pu_code": code, "read_low": found["low"]}


def replica_code(volts, vddq):
    """Pull-up code nearer VDDQ/2 of the two that straddle it; the replica rises with code."""
    half = vddq / 2
    if len(volts) != 2 ** PU_BITS:
        raise BenchError(f"replica sweep holds {len(volts)} codes, not {2 ** PU_BITS}")
    if volts[0] >= half:
        raise BenchError(f"pull-up replica is past VDDQ/2 at code 0 ({volts[0]:.4f} V)")
    for code in range(1, len(volts)):
        if volts[code] >= half:
            return code if volts[code] - half <= half - volts[code - 1] else code - 1
    raise BenchError(f"pull-up replica never reaches VDDQ/2 (code 127 gives {volts[-1]:.4f} V)")


# Read eye at the trained sampling phase, from the project's channel model

def cursors(step=10e-12, points=2048):
    """DQ and neighbour cursors at the controller pad, per unit of DQ swing.

    Every line is driven at the DRAM through 40 ohm with 60 ps edges and terminated in 60 ohm at
    the controller. The sampling phase is half a UI after the DQ step response's half-level
    crossing, where the aligner's midpoint puts it. Cursors are scaled so that DQ's sum to 1.
    """
    freqs = np.fft.rfftfreq(points, step)
    freqs[0] = freqs[1] / 100
    s = channel.s_matrix(freqs, pads=True)
    reflect = (TERM_OHM - channel.Z0) / (TERM_OHM + channel.Z0)
    near, across = s[:, :3, :3], s[:, :3, 3:]
    response = np.linalg.solve(np.eye(3) - reflect * near, across)[:, 1, :] * (1 + reflect) / 2
    response = response / response[0, 1].real

    # one-UI pulse with the DRAM's edges, through each path
    t = np.arange(points) * step
    start = 1e-9
    pulse = np.clip(np.minimum((t - start) / DRAM_EDGE + 0.5, (start + UI - t) / DRAM_EDGE + 0.5), 0, 1)
    spectrum = np.fft.rfft(pulse)
    waves = [np.fft.irfft(spectrum * response[:, line], points) for line in range(3)]

    # trained phase from the step response, summed from shifted pulses
    shift = int(round(UI / step))
    rising = sum(np.roll(waves[1], k * shift) for k in range(points // shift - 4))
    rising[:int(start / step)] = 0.0
    crossing = t[int(np.argmax(rising > 0.5))]
    phase = crossing + UI / 2
    sample = [phase + k * UI for k in CURSORS]
    return {"dq": np.interp(sample, t, waves[1]), "neighbours": [np.interp(sample, t, waves[line])
                                                                 for line in (0, 2)]}


def read_samples(low, high, taps_per_ui):
    """Sampled DQ level of each bit of one PRBS7 period, and the bits."""
    if not (math.isfinite(low) and math.isfinite(high)) or high <= low:
        raise BenchError(f"read levels {low!r} and {high!r} do not make an eye")
    bits = np.array(measure.prbs7(PERIOD, seed=READ_SEED))
    others = [np.array(measure.prbs7(PERIOD, seed=seed)) for seed in NEIGHBOUR_SEEDS]
    levels = np.full(PERIOD, float(low))
    for weight, k in zip(taps_per_ui["dq"], CURSORS):
        levels += (high - low) * weight * np.roll(bits, k)
    for pattern, weights in zip(others, taps_per_ui["neighbours"]):
        for weight, k in zip(weights, CURSORS):
            levels += (high - low) * weight * np.roll(pattern, k)
    return levels, bits


def eye_centre(levels, bits):
    """Middle of the inner eye: between the lowest one and the highest zero."""
    levels, bits = np.asarray(levels, dtype=float), np.asarray(bits)
    if levels.size == 0 or levels.size != bits.size or not np.all(np.isin(bits, (0, 1))):
        raise BenchError("read samples are empty or do not match their bits")
    if bits.all() or not bits.any():
        raise BenchError("read samples hold only one kind of bit")
    lowest_one, highest_zero = levels[bits == 1].min(), levels[bits == 0].max()
    if lowest_one <= highest_zero:
        raise BenchError(f"read eye is closed: lowest one {lowest_one:.4f} V, highest zero {highest_zero:.4f} V")
    return (lowest_one + highest_zero) / 2, lowest_one - highest_zero


# Slicer thresholds on transistors

def threshold_deck(header, netlist, vdd):
    """Both slicers, each with its reference from the tap's voltage through the tap's source
    resistance onto a copy of the selector's hold capacitor, and DQ from a 50 ohm source with
    50 ps edges into the pad and wire capacitance."""
    tau = SOURCE_EDGE / math.log(9)
    lines = ["* vref slicer thresholds", f".include {header}", f".include {netlist}",
             # gear integration: trapezoidal steps collapse on the slicer's clock edge at a few
             # fast-corner ladders (doc/notes on the vref bench's step collapse)
             ".options reltol=1e-4 method=gear", "vvdd vdd 0 {vdd}"]
    for name in "ab":
        lines += [
            f"* slicer {name}",
            f"vclk{name} clk{name}_src 0 pulse(0 {{vdd}} {CLOCK_START:.4e} 50p 50p 450p 1n)",
            f"rclk{name} clk{name}_src clk{name} 50",
            f"vtap{name} tap{name} 0 {vdd * 0.7:.4f}",
            f"rtap{name} tap{name} ref{name} 10k",
            f"xhold{name} ref{name} 0 {HOLD_CAP}",
            f"xwire{name} ref{name} 0 cparasitic C=6f",
            f"vlevel{name} level{name} 0 {vdd * 0.7:.4f}",
            f"rshape{name} level{name} shaped{name} 1k",
            f"cshape{name} shaped{name} 0 {tau / 1e3:.4e}",
            f"edq{name} dq{name}_src 0 shaped{name} 0 1",
            f"rdq{name} dq{name}_src dq{name} 50",
            f"cdq{name} dq{name} 0 {PAD_CAP:.4e}",
            f"xslicer{name} dq{name} ref{name} clk{name} q{name} qb{name} vdd 0 slicer",
            f"* deser4 input on q",
            f"xloadp{name} load{name} q{name} vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1",
            f"xloadn{name} load{name} q{name} 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1",
            f"* the receiver's dummy load on qb",
            f"xdummy{name} qb{name} 0 cparasitic C=12f",
        ]
    return lines


def bisection(points, vdd, steps, span):
    """Control lines that find each slicer's two thresholds (after a 0 and after a 1) at each point.

    points holds (tap_a, ohms_a, guess_a, tap_b, ohms_b, guess_b). Every cycle is one decision.
    The DQ level for the next decision is the middle of the bracket that the present decision
    selects, so each bracket is narrowed only by decisions that follow its own kind of decision.
    A bracket that is done hands over by forcing a decision of the other kind 100 mV past it.
    """
    cycles = 2 * steps + 8
    finish = CLOCK_START + (cycles + 1) * 1e-9
    half = vdd / 2
    lines = ["set num_threads=1"]
    for index, point in enumerate(points):
        for name, (tap, ohms, guess) in zip("ab", (point[:3], point[3:])):
            start = tap + guess
            lines += [f"alter vtap{name} dc = {tap:.6f}", f"alter rtap{name} = {ohms:.2f}",
                      f"alter vlevel{name} dc = {start:.6f}",
                      f"let low0_{name} = {start - span:.6f}", f"let high0_{name} = {start + span:.6f}",
                      f"let low1_{name} = {start - span:.6f}", f"let high1_{name} = {start + span:.6f}",
                      f"let count0_{name} = 0", f"let count1_{name} = 0", f"let try_{name} = {start:.6f}",
                      f"let after_{name} = 0", f"let forced_{name} = 1"]
        lines.append("delete all")
        lines += [f"stop when time = {CLOCK_START + cycle * 1e-9 + READ_AFTER:.4e}" for cycle in range(cycles)]
        lines += [f"tran 5p {finish:.4e} 0 50p", "let cycle = 0", f"while cycle < {cycles}"]
        for name in "ab":
            lines += [
                f"  let decision = v(q{name})[length(v(q{name})) - 1]",
                f"  if forced_{name} = 0",
                f"    if after_{name} = 0",
                f"      if decision > {half}", f"        let high0_{name} = try_{name}",
                "      else", f"        let low0_{name} = try_{name}", "      end",
                f"      let count0_{name} = count0_{name} + 1",
                "    else",
                f"      if decision > {half}", f"        let high1_{name} = try_{name}",
                "      else", f"        let low1_{name} = try_{name}", "      end",
                f"      let count1_{name} = count1_{name} + 1",
                "    end",
                "  end",
                f"  let forced_{name} = 0",
                f"  if decision > {half}",
                f"    let after_{name} = 1",
                f"    let try_{name} = (low1_{name} + high1_{name}) / 2",
                f"    if count1_{name} >= {steps}",
                f"      let forced_{name} = 1",
                f"      let try_{name} = low1_{name} - {FORCE}",
                "    end",
                "  else",
                f"    let after_{name} = 0",
                f"    let try_{name} = (low0_{name} + high0_{name}) / 2",
                f"    if count0_{name} >= {steps}",
                f"      let forced_{name} = 1",
                f"      let try_{name} = high0_{name} + {FORCE}",
                "    end",
                "  end",
                f"  alter vlevel{name} dc = $&try_{name}",
            ]
        lines += ["  let cycle = cycle + 1", "  resume", "end"]
        for name, (tap, _ohms, _guess) in zip("ab", (point[:3], point[3:])):
            lines += [f"let after_zero = (low0_{name} + high0_{name}) / 2 - {tap:.6f}",
                      f"let after_one = (low1_{name} + high1_{name}) / 2 - {tap:.6f}",
                      f"let width_zero = high0_{name} - low0_{name}", f"let width_one = high1_{name} - low1_{name}",
                      f'echo "threshold {index} {name} $&after_zero $&after_one $&width_zero $&width_one $&count0_{name} $&count1_{name}"']
    return lines


def parse_thresholds(log, count, steps, span, guesses):
    """Offsets of each slicer's two thresholds from its tap, in volts, at each point.

    guesses holds the bracket centre of every (point, slicer), as an offset from the tap. A
    bracket that did not narrow enough, or that closed on one of its starting edges, fails.
    """
    found = {}
    for fields in (line.split() for line in log.splitlines()):
        if len(fields) == 9 and fields[0] == "threshold":
            try:
                values = [float(value) for value in fields[3:]]
            except ValueError:
                raise spice.SimulationError(f"garbled threshold line: {' '.join(fields)}") from None
            found[(int(fields[1]), fields[2])] = values
    result = []
    for index in range(count):
        row = {}
        for name in "ab":
            if (index, name) not in found:
                raise spice.SimulationError(f"no threshold for slicer {name} at point {index}")
            after_zero, after_one, width_zero, width_one, count_zero, count_one = found[(index, name)]
            for width, done in ((width_zero, count_zero), (width_one, count_one)):
                if done < steps or width > 2 * span / 2 ** steps * 1.01:
                    raise BenchError(f"slicer {name} threshold at point {index} did not converge "
                                     f"({int(done)} of {steps} steps)")
            guess = guesses[index][name]
            for value in (after_zero, after_one):
                if abs(value - guess) > span * (1 - 1.5 / 2 ** steps):
                    raise BenchError(f"slicer {name} threshold at point {index} lies outside "
                                     f"{1e3 * (guess - span):+.1f} to {1e3 * (guess + span):+.1f} mV of its tap")
            row[name] = (after_zero, after_one)
        result.append(row)
    return result


def thresholds(header, netlist, folder, vdd, points, steps, span):
    """Run one batched session of threshold searches. points: (tap_a, ohms_a, guess_a, tap_b, ohms_b, guess_b)."""
    lines = threshold_deck(header, netlist, vdd)
    text = "\n".join(lines + [".control"] + bisection(points, vdd, steps, span) + [".endc", ".end"]) + "\n"

    log = spice.run(text, folder, timeout=SPICE_TIMEOUT)
    guesses = [{"a": point[2], "b": point[5]} for point in points]
    return parse_thresholds(log, len(points), steps, span, guesses)


# Reference search in the logic

def microvolts(values):
    return [int(round(value * 1e6)) for value in values]


def search(folder, levels, bits, tables, latency=SEARCH_LATENCY):
    """Run rtl/vref_search.sv for both slicers on the modelled read; return codes and flags.

    tables maps each slicer to (after_zero, after_one), two lists of 64 thresholds in volts.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    (folder / "levels.mem").write_text("".join(f"{value:08x}\n" for value in microvolts(levels)))
    (folder / "bits.mem").write_text("".join(f"{int(bit)}\n" for bit in bits))
    for name, (after_zero, after_one) in tables.items():
        words = microvolts(list(after_zero) + list(after_one))
        if len(words) != 2 * CODES or min(words) < 0:
            raise BenchError(f"threshold table of slicer {name} is not 2 x 64 positive values")
        (folder / f"thresholds_{name}.mem").write_text("".join(f"{value:08x}\n" for value in words))
    build = subprocess.run(["iverilog", "-g2012", "-o", "search.vvp", str(ROOT / "rtl" / "vref_search.sv"),
                            str(ROOT / "benches" / "vref" / "search_tb.sv")],
                           cwd=folder, capture_output=True, text=True)
    if build.returncode:
        raise BenchError(f"iverilog failed: {(build.stderr or build.stdout).strip()[:400]}")
    run = subprocess.run(["vvp", "-n", "search.vvp", f"+latency={latency}", f"+valid={SEARCH_VALID}",
                          f"+period={SEARCH_PERIOD}", f"+cycles={SEARCH_CYCLES}"],
                         cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "search.log").write_text(run.stdout + run.stderr)
    return parse_search(run.stdout + run.stderr, run.returncode)


def parse_search(log, returncode=0):
    found = {}
    for name, code, error, words in re.findall(r"(?m)^search ([ab]) code (\d+) error (\d) words (\d+)\s*$", log):
        found[name] = {"code": int(code), "error": int(error), "words": int(words)}
    if returncode or "FAIL" in log or set(found) != {"a", "b"}:
        lines = [line for line in log.splitlines() if line.strip()]
        raise BenchError(f"reference search did not finish: {lines[-1] if lines else 'no output'}")
    for name, result in found.items():
        if not 0 <= result["code"] < CODES:
            raise BenchError(f"reference search gave code {result['code']} for slicer {name}")
        if result["error"]:
            raise BenchError(f"reference search of slicer {name} set its error flag")
    return found


# Figures

def offset_mv(thresholds_mv):
    """Worst slicer offset after training, as a magnitude in mV."""
    values = list(thresholds_mv)
    if not values:
        raise BenchError("no slicer offsets")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"slicer offset is not a finite number: {value!r}")
    return max(abs(value) for value in values)


def supply(header_text, name):
    found = re.search(rf"(?mi)^\.param\s+{name}\s*=\s*([-+0-9.eE]+)", header_text)
    if not found:
        raise BenchError(f"corner header sets no .param {name}")
    return float(found[1])


def measure_corner(header, netlist, folder):
    """Every figure of one corner or mismatch sample."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(header).read_text()
    vdd = supply(text, "vdd")

    # taps of both selectors and their source resistance
    progress("tap sweep")
    dc = parse_taps(spice.run(taps_deck(header, netlist), folder / "taps", timeout=SPICE_TIMEOUT))
    steps = {name: step_mv(dc[f"taps_{name}"]) for name in "ab"}

    # pull-up code and read low level
    progress("replica and read levels")
    read = parse_levels(spice.run(levels_deck(header, netlist), folder / "levels",
                                  timeout=SPICE_TIMEOUT))
    pu_code = read["pu_code"]
    low, high = read["read_low"], read["vddq"]

    # read samples at the trained phase
    levels, bits = read_samples(low, high, cursors())
    centre, height = eye_centre(levels, bits)
    progress(f"read levels {low:.4f} and {high:.4f} V, eye {1e3 * height:.1f} mV about {centre:.4f} V")

    # slicer thresholds at the code nearest the eye centre
    first = {name: pick(dc[f"taps_{name}"], centre) for name in "ab"}
    point = [value for name in "ab" for value in (dc[f"taps_{name}"][first[name]], dc[f"ohms_{name}"], 0.0)]
    progress(f"slicer thresholds at codes {first['a']} and {first['b']}")
    wide = thresholds(header, netlist, folder / "slicer", vdd, [point], WIDE_STEPS, WIDE_SPAN)[0]

    # training on the modelled read
    tables = {name: tuple([tap + wide[name][kind] for tap in dc[f"taps_{name}"]] for kind in (0, 1))
              for name in "ab"}
    progress("reference search in Icarus")
    trained = search(folder / "search", levels, bits, tables)
    codes = {name: trained[name]["code"] for name in "ab"}

    # threshold at each trained code
    final = dict(wide)
    if codes != first:
        progress(f"slicer thresholds at trained codes {codes['a']} and {codes['b']}")
        point = [value for name in "ab" for value in (dc[f"taps_{name}"][codes[name]], dc[f"ohms_{name}"],
                                                      sum(wide[name]) / 2)]
        final = thresholds(header, netlist, folder / "slicer", vdd, [point], NARROW_STEPS, NARROW_SPAN)[0]
    offsets = {name: dc[f"taps_{name}"][codes[name]] + sum(final[name]) / 2 - centre for name in "ab"}

    return {
        "step_mv": max(steps.values()),
        "offset_mv": offset_mv(1e3 * value for value in offsets.values()),
        "code_a": codes["a"],
        "code_b": codes["b"],
        "step_a_mv": steps["a"],
        "step_b_mv": steps["b"],
        "offset_a_mv": 1e3 * offsets["a"],
        "offset_b_mv": 1e3 * offsets["b"],
        "untrained_a_mv": 1e3 * sum(wide["a"]) / 2,
        "untrained_b_mv": 1e3 * sum(wide["b"]) / 2,
        "hysteresis_a_mv": 1e3 * (wide["a"][1] - wide["a"][0]),
        "hysteresis_b_mv": 1e3 * (wide["b"][1] - wide["b"][0]),
        "tap0_v": dc["taps_a"][0],
        "tap63_v": dc["taps_a"][-1],
        "tap_a_ohm": dc["ohms_a"],
        "tap_b_ohm": dc["ohms_b"],
        "pu_code": pu_code,
        "read_low_v": low,
        "read_high_v": high,
        "eye_centre_v": centre,
        "eye_height_mv": 1e3 * height,
        "search_words_a": trained["a"]["words"],
        "search_words_b": trained["b"]["words"],
    }


def hand_netlist(folder):
    """The bench's wrapped leaf netlists in one file, for runs outside signoff."""
    parts = []
    for cell in CELLS:
        path = ROOT / "build" / "wrapped" / f"{cell}.spice"
        if not path.exists():
            raise FileNotFoundError(f"{path} is missing, run make wrapped")
        parts.append(path.read_text())
    path = Path(folder) / "cells.spice"
    path.write_text("".join(parts))
    return path


def main():
    parser = argparse.ArgumentParser(description="reference taps, slicer thresholds and reference search at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--header", help="corner header, $SIGNOFF_HEADER or build/corner/CORNER.spice by default")
    parser.add_argument("--dir", help="run folder, $SIGNOFF_DIR or a new temporary folder by default")
    args = parser.parse_args()
    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="vref_")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start = os.times()

    # corner header and leaf cells: signoff's, or the build's when run by hand
    try:
        header = Path(args.header or os.environ.get("SIGNOFF_HEADER")
                      or ROOT / "build" / "corner" / f"{args.corner}.spice").resolve()
        if not header.exists():
            raise FileNotFoundError(f"{header} is missing, run make corners")
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve() if "SIGNOFF_NETLIST" in os.environ \
            else hand_netlist(folder)
        figures = measure_corner(header, netlist, folder)
    except (spice.SimulationError, BenchError, TapError, FileNotFoundError, subprocess.TimeoutExpired) as error:
        print(f"vref failed: {error}", file=sys.stderr)
        return 1

    # figures for signoff
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    end = os.times()
    used = end.user + end.system + end.children_user + end.children_system - sum(start[:4])
    progress(f"{used:.1f} CPU seconds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
