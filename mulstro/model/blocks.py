"""Block runs for the lane model"""

import re
from pathlib import Path

import numpy as np

from mulstro import channel, delay, spice

ROOT = Path(__file__).resolve().parents[2]
UI = 500e-12
STROBE_PERIOD = 1e-9
DRAM_EDGE = 60e-12
BENCH_EDGE = 50e-12
RESPONSE_STEP = 5e-12
TRAN_STEP = 10e-12
TRAN_MAX_STEP = 50e-12
RESPONSE_LENGTH = 40e-9
TAIL_LIMIT_V = 0.5e-3
CROSSTALK_LENGTH = 4e-9
PULSE_TIMEOUT = 900
SLICER_TIMEOUT = 600
SLICER_CLOCK = 1.5e-9
SLICER_FIRST_CLOCK = 0.5e-9
SLICER_TIMES = np.arange(-10e-12, 71e-12, 4e-12)
SLICER_SPLITS = (0.1, 0.5, 0.9)
SLICER_OVERDRIVE = 0.04
SLICER_OFFSETS = np.arange(-5e-3, 5.5e-3, 1e-3)


def supply(header, name):
    return float(re.search(rf"(?m)^\.param\s+{name}\s*=\s*([-+0-9.eE]+)", header)[1])


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"


def code_nodes(value, width):
    return " ".join("vdd" if value >> (width - 1 - bit) & 1 else "0" for bit in range(width))


def read_waves(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 10:
        raise spice.SimulationError(f"{path}: {data.shape} values for {len(names)} names")
    return {name.lower(): data[:, n] for n, name in enumerate(names)}


def crossing(t, v, level, after, rising):
    """First time after `after` at which v passes level in the given direction."""
    above = v > level
    found = np.nonzero(((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:])) & (t[1:] > after))[0]
    if not found.size:
        direction = "rising" if rising else "falling"
        raise spice.SimulationError(f"no {direction} crossing of {level:.4g} V after {after:.4g} s")
    n = found[0]
    return float(t[n] + (level - v[n]) * (t[n + 1] - t[n]) / (v[n + 1] - v[n]))


# pulse responses: DRAM model into the channel, receiver input load at the pads

def pulse_events():
    """Source edges of the step runs, falling then rising: the first neighbour, then the DQ.

    The DQ's own edges get 40 ns each, because the skin and dielectric branches settle with a time
    constant of about 6 ns. After 16 ns the level still lay 2.7 mV short at ss, and that
    shortfall entered the waveform once for every edge in the model's memory.
    """
    return {"nb1": (1e-9, 1e-9 + CROSSTALK_LENGTH),
            "dq": (1e-9 + 2 * CROSSTALK_LENGTH, 1e-9 + 2 * CROSSTALK_LENGTH + RESPONSE_LENGTH)}


def dram_source(node, name, edges, vddq):
    """40 ohm DRAM driver with 60 ps edges: high, low from the first edge, high again from the second."""
    points = [(0.0, vddq)]
    if edges:
        fall, rise = edges
        points += [(fall, vddq), (fall + DRAM_EDGE, 0.0), (rise, 0.0), (rise + DRAM_EDGE, vddq)]
    return f"vsrc_{name} src_{name} 0 {pwl(points)}\nrdrv_{name} src_{name} {node} 40\n"


def pulse_deck(header, netlist, channel_file, pu_code, pd_code, vref_v):
    vdd, vddq = supply(header, "vdd"), supply(header, "vddq")
    events = pulse_events()
    stop = events["dq"][1] + RESPONSE_LENGTH
    lines = ["* Mulstro model pulse responses", header.strip(), f".include {Path(netlist).resolve()}",
             f".include {ROOT / 'spice/driver.sp'}", f".include {Path(channel_file).resolve()}",
             "vdd vdd 0 {vdd}", "vddq vddq 0 {vddq}"]

    # place the DQ between its neighbours
    lines.append("xchdq nb1_pad dq_pad nb2_pad nb1_dram dq_dram nb2_dram channel3")
    for name in ("dq", "nb1", "nb2"):
        lines.append(dram_source(f"{name}_dram", name, events.get(name), vddq).strip())

    # load the pad as the receiver does: legs, clamps, wire, slicers
    lines.append(f"xdrv dq_pad 0 0 vdd {code_nodes(pu_code, 7)} {code_nodes(pd_code, 7)} vdd vddq 0 driver")
    lines.append("xwdq dq_pad 0 cparasitic C=15f")
    lines.append(f"vref vref 0 {vref_v:.4f}")

    # hold one slicer evaluating and one in reset, as the two strobe phases leave them on average
    lines += [f"vclk clk_s 0 {vdd}", "rclk clk_s clk 50", "vclkb clkb_s 0 0", "rclkb clkb_s clkb 50",
              "xeven dq_pad vref clk even_q even_qb vdd 0 slicer",
              "xodd dq_pad vref clkb odd_q odd_qb vdd 0 slicer"]

    # terminate the neighbours as other slices would
    lines += ["rnb1 nb1_pad vddq 60", "rnb2 nb2_pad vddq 60"]

    # drive the DQS pair, edge-aligned with the DQ
    fall, rise = events["dq"]
    true = [(0.0, 0.0), (fall, 0.0), (fall + DRAM_EDGE, vddq), (rise, vddq), (rise + DRAM_EDGE, 0.0)]
    lines += [f"vdqst src_dqst 0 {pwl(true)}", "rdqst src_dqst dqs_t_dram 40",
              f"vdqsc src_dqsc 0 {pwl([(t, vddq - v) for t, v in true])}", "rdqsc src_dqsc dqs_c_dram 40",
              "xchdqs dqs_c_pad dqs_t_pad quiet_pad dqs_c_dram dqs_t_dram quiet_dram channel3",
              "rquiet_pad quiet_pad vddq 60", "rquiet_dram quiet_dram vddq 60",
              f"xtermt dqs_t_pad {code_nodes(pu_code, 7)} vddq 0 dqs_termination",
              f"xtermc dqs_c_pad {code_nodes(pu_code, 7)} vddq 0 dqs_termination",
              "xdqsrx dqs_t_pad dqs_c_pad dqs_out vdd 0 dqs_rx"]

    # find the operating point by source stepping, which took 225 iterations here against 2,560 of gmin stepping
    lines += [".options reltol=1e-3 klu gminsteps=0", ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", "option numdgt=7", f"tran {TRAN_STEP:.3e} {stop:.5e} 0 {TRAN_MAX_STEP:.3e}",
              "wrdata waves.txt v(dq_pad) v(dqs_t_pad) v(dqs_c_pad)", "rusage cputime", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def responses(header, netlist, folder, pu_code, pd_code, vref_v):
    """Edge responses at the slicer input and the DQ-to-DQS skew at the pads, from one transient."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    channel_file = folder / "channel3.sp"
    channel_file.write_text(channel.spice_subckt("channel3"))
    spice.run(pulse_deck(header, netlist, channel_file, pu_code, pd_code, vref_v), folder, timeout=PULSE_TIMEOUT)
    waves = read_waves(folder / "waves.txt")
    t, v = waves["time"], waves["v(dq_pad)"]
    grid = np.arange(0.0, RESPONSE_LENGTH, RESPONSE_STEP)

    def level(at):
        return float(np.interp(at, t, v))

    def response(start, length=RESPONSE_LENGTH):
        # hold a shorter response at its last value
        return np.interp(start + np.minimum(grid, length), t, v) - level(start)

    # take the DQ levels and its own edges
    events = pulse_events()
    fall, rise = events["dq"]
    high, low = level(fall), level(rise)
    if not high - low > 0.1:
        raise spice.SimulationError(f"read levels {low:.3f} V and {high:.3f} V leave no swing")
    result = {"high_v": high, "low_v": low, "step_s": RESPONSE_STEP,
              "fall_v": response(fall), "rise_v": response(rise)}

    # check that the fall and the rise after it come back to the starting level
    left = result["rise_v"][-1] + result["fall_v"][-1]
    if abs(left) > TAIL_LIMIT_V:
        raise spice.SimulationError(f"the edge responses end {left * 1e3:.2f} mV from where they began, "
                                    f"so their tails have not settled in {RESPONSE_LENGTH * 1e9:.0f} ns")

    # take the crosstalk at the DQ slicer input
    # The channel is symmetric about the DQ, so the second neighbour's response is the first one's.
    n_fall, n_rise = events["nb1"]
    for name in ("nb1", "nb2"):
        result[f"{name}_fall_v"] = response(n_fall, CROSSTALK_LENGTH)
        result[f"{name}_rise_v"] = response(n_rise, CROSSTALK_LENGTH)

    # time the pad crossings of DQ and DQS
    middle = (high + low) / 2
    dq_fall = crossing(t, v, middle, fall, rising=False)
    dq_rise = crossing(t, v, middle, rise, rising=True)
    difference = waves["v(dqs_t_pad)"] - waves["v(dqs_c_pad)"]
    dqs_rise = crossing(t, difference, 0.0, fall, rising=True)
    dqs_fall = crossing(t, difference, 0.0, rise, rising=False)
    result["pad_delay_s"] = ((dq_fall - fall) + (dq_rise - rise)) / 2
    result["dq_minus_dqs_s"] = ((dq_fall - dqs_rise) + (dq_rise - dqs_fall)) / 2
    return result


# slicer: sampling instant, aperture, offset and clock-to-output

def slicer_deck(header, netlist, centre_v):
    vdd = supply(header, "vdd")
    clock = SLICER_CLOCK
    stop = clock + 0.8e-9
    lines = ["* Mulstro model slicer aperture and offset", header.strip(), f".include {Path(netlist).resolve()}",
             "vdd vdd 0 {vdd}", f"vref ref_s 0 {centre_v:.5f}"]

    # set every output latch by a first clock cycle
    first = SLICER_FIRST_CLOCK
    clock_points = [(0, 0), (first - BENCH_EDGE / 2, 0), (first + BENCH_EDGE / 2, vdd), (first + 0.5e-9, vdd),
                    (first + 0.5e-9 + BENCH_EDGE, 0), (clock - BENCH_EDGE / 2, 0), (clock + BENCH_EDGE / 2, vdd)]

    def instance(name, input_points):
        # give each slicer its own reference resistor, so that no kickback reaches another
        return [f"vin_{name} in_{name}_s 0 {pwl(input_points)}", f"rin_{name} in_{name}_s in_{name} 50",
                f"rref_{name} ref_s ref_{name} 50",
                f"vck_{name} ck_{name}_s 0 {pwl(clock_points)}",
                f"rck_{name} ck_{name}_s ck_{name} 50",
                f"x{name} in_{name} ref_{name} ck_{name} q_{name} qb_{name} vdd 0 slicer",
                f"xwq_{name} q_{name} 0 cparasitic C=5f", f"xwqb_{name} qb_{name} 0 cparasitic C=5f"]

    # step the inputs at swept times, split so that a decision flips at a known weight
    names = []
    for split_index, split in enumerate(SLICER_SPLITS):
        before = centre_v - SLICER_OVERDRIVE * split
        after = centre_v + SLICER_OVERDRIVE * (1 - split)
        for time_index, when in enumerate(SLICER_TIMES):
            name = f"s{split_index}_{time_index}"
            edge = clock + when
            lines += instance(name, [(0, before), (edge - 10e-12, before), (edge + 10e-12, after)])
            names.append(name)

    # hold DC inputs around the reference
    for index, offset in enumerate(SLICER_OFFSETS):
        name = f"o{index}"
        lines += instance(name, [(0, centre_v + offset)])
        names.append(name)

    # overdrive one slicer for its clock-to-output delay
    low, high = centre_v - 0.2, centre_v + 0.2
    lines += instance("fast", [(0, low), (clock - 0.3e-9, low), (clock - 0.28e-9, high)])
    names.append("fast")
    lines += [".options reltol=1e-3 klu", ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", "option numdgt=7", f"tran 4e-12 {stop:.5e} 0 10e-12",
              "wrdata waves.txt " + " ".join(f"v(q_{name})" for name in names) + " v(ck_fast)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def flip_time(times, decisions):
    """Step time at which the decisions change from 1 (early steps) to 0, by linear interpolation."""
    decisions = np.asarray(decisions)
    if decisions[0] != 1 or decisions[-1] != 0:
        raise spice.SimulationError(f"slicer decisions do not flip across the swept step times: {decisions.tolist()}")
    last_one = int(np.nonzero(decisions == 1)[0].max())
    first_zero = int(np.nonzero(decisions == 0)[0].min())
    return float((times[min(last_one, first_zero)] + times[max(last_one, first_zero)]) / 2)


def slicer(header, netlist, folder, centre_v):
    folder = Path(folder)
    vdd = supply(header, "vdd")
    spice.run(slicer_deck(header, netlist, centre_v), folder, timeout=SLICER_TIMEOUT)
    waves = read_waves(folder / "waves.txt")
    t = waves["time"]
    settled = SLICER_CLOCK + 0.6e-9

    def decision(name):
        return int(np.interp(settled, t, waves[f"v(q_{name})"]) > vdd / 2)

    # find the flip time at each split
    flips = []
    for split_index, _ in enumerate(SLICER_SPLITS):
        found = [decision(f"s{split_index}_{index}") for index in range(len(SLICER_TIMES))]
        flips.append(flip_time(SLICER_TIMES, found))

    # find the offset from the DC decisions
    found = [decision(f"o{index}") for index in range(len(SLICER_OFFSETS))]
    if found[0] != 0 or found[-1] != 1:
        raise spice.SimulationError(f"slicer offset lies outside +/-5 mV: {found}")
    first_one = int(np.nonzero(np.asarray(found) == 1)[0].min())
    offset = float((SLICER_OFFSETS[first_one - 1] + SLICER_OFFSETS[first_one]) / 2)

    clock = crossing(t, waves["v(ck_fast)"], vdd / 2, SLICER_CLOCK - 0.2e-9, rising=True)
    output = crossing(t, waves["v(q_fast)"], vdd / 2, clock, rising=True)
    return {"sampling_s": flips[1], "aperture_s": flips[0] - flips[2], "offset_v": offset,
            "clock_to_q_s": output - clock, "flips_s": flips}


# delay line: the first cell code by code, coarse codes every 64 and the top cell

def delay_codes():
    """Runs of codes to sweep, one list a run.

    The stepped sweep goes through every code from the lowest to the highest it is asked for, so it
    gets the first two cells and the last cell (with one code before it to fill the line), each
    as its own short run. The coarse cells between are alike and are placed by interpolation
    (within about 2 ps at tt).
    """
    return [list(range(0, 17)), list(range(246, 256))]


def delay_sweep(header, netlists, folder):
    """Measured delays at the codes of delay_codes(), and the name of the sweep that gave them."""
    runs = [delay.sweep(header, netlists, Path(folder) / f"run{index}", codes)
            for index, codes in enumerate(delay_codes())]
    return unwrap(runs), "mulstro/delay.py"


def unwrap(runs, period=STROBE_PERIOD):
    """Delays of consecutive-code runs made continuous across whole strobe periods.

    On a running 1 GHz strobe an output edge can be paired with the input edge one period off
    once the line is longer than a few periods (seen at ss, where codes 247 to 255 came out 1 ns
    long). Within a run each code is moved to lie within half a period of the code before it, and
    each later run is moved by whole periods to continue the slope of the runs on either side.
    """
    joined = {}
    for run in runs:
        codes = sorted(run)
        if not codes:
            raise spice.SimulationError("a delay sweep returned no codes")
        fixed = {codes[0]: run[codes[0]]}
        for before, code in zip(codes, codes[1:]):
            fixed[code] = run[code] - period * round((run[code] - fixed[before]) / period)
        if joined:
            last = max(joined)
            own = (fixed[codes[-1]] - fixed[codes[0]]) / max(1, codes[-1] - codes[0])
            known = sorted(joined)
            theirs = (joined[known[-1]] - joined[known[0]]) / max(1, known[-1] - known[0])
            expected = joined[last] + (codes[0] - last) * (own + theirs) / 2
            shift = period * round((fixed[codes[0]] - expected) / period)
            fixed = {code: value - shift for code, value in fixed.items()}
        joined.update(fixed)
    return joined


def delay_table(measured):
    """Delay at all 256 codes from a sweep of delay_codes().

    Coarse codes between measured ones are interpolated, and every fine stage takes the shares of
    its cell that the first cell shows. The top cell's span comes from code 255.
    """
    missing = [code for code in list(range(9)) + [255] if code not in measured]
    if missing:
        raise spice.SimulationError(f"delay sweep gave no delay at codes {missing}")
    first = [measured[code] for code in range(9)]
    share = [(value - first[0]) / (first[8] - first[0]) for value in first[:8]]
    if not all(b > a for a, b in zip(share, share[1:])) or share[-1] >= 1:
        raise spice.SimulationError(f"the first cell's fine codes are not monotonic: {share}")
    anchors = sorted(code for code in measured if code % 8 == 0)
    coarse = np.interp(np.arange(0, 256, 8), anchors, [measured[code] for code in anchors])
    top = coarse[31] + (measured[255] - coarse[31]) / share[7]
    ends = np.append(coarse, top)
    table = [float(ends[code // 8] + share[code % 8] * (ends[code // 8 + 1] - ends[code // 8])) for code in range(256)]
    for code, value in measured.items():
        table[code] = float(value)
    return table


def delay_levels():
    return [ROOT / "spice" / "delay_line.sp"]


def hand_netlist(folder):
    """Every wrapped leaf netlist in one file, for runs outside signoff."""
    cells = sorted((ROOT / "build" / "wrapped").glob("*.spice"))
    if not cells:
        raise FileNotFoundError(f"no leaf netlists in {ROOT / 'build' / 'wrapped'}, run make wrapped")
    path = Path(folder) / "cells.spice"
    path.write_text("".join(part.read_text() for part in cells))
    return path


# deser4: output change after the strobe edge that decided its bit

DESER_BITS = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 0]
DESER_START = 2e-9
DESER_LEAST = 0.4e-9


def deser_deck(header, netlist, centre_v):
    vdd = supply(header, "vdd")
    stop = DESER_START + len(DESER_BITS) * 1e-9 + 1e-9
    clock, complement = [(0, 0)], [(0, vdd)]
    for cycle in range(int(stop / 1e-9) + 1):
        rise = DESER_START + (cycle - 1) * 1e-9
        if rise < 0.5e-9:
            continue
        clock += [(rise - BENCH_EDGE / 2, 0), (rise + BENCH_EDGE / 2, vdd),
                  (rise + 0.5e-9 - BENCH_EDGE / 2, vdd), (rise + 0.5e-9 + BENCH_EDGE / 2, 0)]
        complement += [(rise - BENCH_EDGE / 2, vdd), (rise + BENCH_EDGE / 2, 0),
                       (rise + 0.5e-9 - BENCH_EDGE / 2, 0), (rise + 0.5e-9 + BENCH_EDGE / 2, vdd)]
    data = [(0, centre_v - 0.1)]
    for index, bit in enumerate(DESER_BITS):
        at = DESER_START + index * 1e-9 - 0.4e-9
        data += [(at, data[-1][1]), (at + 20e-12, centre_v + (0.1 if bit else -0.1))]
    lines = ["* Mulstro model deser4 retiming", header.strip(), f".include {Path(netlist).resolve()}",
             "vdd vdd 0 {vdd}", f"vref ref_s 0 {centre_v:.5f}", "rref ref_s ref 50",
             f"vin in_s 0 {pwl(data)}", "rin in_s in 50",
             f"vclk strobe_s 0 {pwl(clock)}", "rclk strobe_s strobe 50",
             f"vclkb strobe_b_s 0 {pwl(complement)}", "rclkb strobe_b_s strobe_b 50",
             f"vrst rst_s 0 {pwl([(0, vdd), (DESER_START - 0.8e-9, vdd), (DESER_START - 0.75e-9, 0)])}",
             "rrst rst_s rst 50",
             "xdiv strobe rst clk500 clk250 vdd 0 divider",
             "xslicer in ref strobe q qb vdd 0 slicer",
             "xdeser q strobe_b clk500 clk250 d3 d2 d1 d0 vdd 0 deser4"]
    lines += [f"xwd{bit} d{bit} 0 cparasitic C=10f" for bit in range(4)]
    lines += [".options reltol=1e-3 klu", ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", "option numdgt=7", f"tran 10e-12 {stop:.5e} 0 20e-12",
              "wrdata waves.txt v(strobe_b) v(d0) v(d1) v(d2) v(d3)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def deser(header, netlist, folder, centre_v):
    """Median delay from the strobe edge that decides a bit to the deser4 output that takes it."""
    folder = Path(folder)
    vdd = supply(header, "vdd")
    spice.run(deser_deck(header, netlist, centre_v), folder, timeout=SLICER_TIMEOUT)
    waves = read_waves(folder / "waves.txt")
    t = waves["time"]
    delays = []

    # match each output change to the strobe edge at least 0.4 ns before it
    for bit in range(4):
        v = waves[f"v(d{bit})"]
        side = v > vdd / 2
        for n in np.nonzero(side[1:] != side[:-1])[0]:
            change = t[n] + (vdd / 2 - v[n]) * (t[n + 1] - t[n]) / (v[n + 1] - v[n])
            index = int(np.floor((change - DESER_LEAST - DESER_START) / 1e-9))
            if index < 0:
                continue
            sent = DESER_BITS[index] if index < len(DESER_BITS) else DESER_BITS[-1]
            if int(side[n + 1]) != sent:
                raise spice.SimulationError(f"deser4 output d{bit} took {int(side[n + 1])} at {change:.4g} s, "
                                            f"but the strobe edge before it decided {sent}")
            delays.append(change - (DESER_START + index * 1e-9))
    if len(delays) < 4:
        raise spice.SimulationError(f"deser4 outputs changed {len(delays)} times, too few to time")
    return {"deser_delay_s": float(np.median(delays)), "deser_changes": len(delays)}
