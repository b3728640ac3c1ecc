#!/usr/bin/env python3
"""Strobe path bench"""

import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from mulstro import channel, corner, spice  # noqa: E402

SPICE_LEVELS = ["spice/driver.sp", "spice/delay_line.sp", "spice/strobe_path.sp"]
CODES = [0, 8, 128, 255]
MARGIN_CODES = 8

# the delay at code 0 plus the margin must reach the first bit of a burst
FIRST_BIT_BOUND = 1.42e-9
TERMINATION_CODE = 40
PERIOD = 1e-9
DRAM_EDGE = 60e-12
BENCH_EDGE = 50e-12
IDLE = 0.4e-9
PREAMBLE = 1e-9
CYCLES = 6
SETTLED = 2
TAIL = 1.0e-9
STEP = 20e-12
TIMEOUT = 1200
SLICER_OFFSET = 0.06

# limits of the phases and the slicers' reset, as fractions of VDD
LOW_LIMIT = 0.1
HIGH_LIMIT = 0.9
DUTY_LIMITS = (0.45, 0.55)

SAVED = ["v(dqs_t_pad)", "v(dqs_c_pad)", "v(strobe)", "v(strobe_b)", "v(clk500)", "v(clk250)",
         "v(xeven.op)", "v(xeven.on)", "v(xodd.op)", "v(xodd.on)", "v(even_q)", "v(odd_q)",
         "v(xpath.rx_out)", "v(xpath.gated)", "v(xpath.line_in)", "v(xpath.xline.xchain_a.hout)",
         "v(xpath.delayed)", "v(xpath.div_rst)"]

# strobe path blocks, each ending at its node
BLOCKS = [("rx", "v(xpath.rx_out)"), ("gate", "v(xpath.gated)"), ("distribution", "v(xpath.line_in)"),
          ("cell0_half", "v(xpath.xline.xchain_a.hout)"), ("fine", "v(xpath.delayed)"), ("phases", "v(strobe)")]


def bits_msb(value, width):
    return [(value >> (width - 1 - n)) & 1 for n in range(width)]


def tie(bits):
    return " ".join("vdd" if bit else "0" for bit in bits)


def pwl(points):
    return "pwl(" + " ".join(f"{t:.5e} {v}" for t, v in points) + ")"


def schedule():
    """DRAM times: drivers switch on at the static preamble, the first rising edge follows one period later."""
    start = IDLE
    first_rise = start + PREAMBLE
    stop = first_rise + CYCLES * PERIOD
    return start, first_rise, stop


def line_bound(vdd, code):
    """Generous bound of the delay line's delay at code, from the corner's gate delay."""
    gate = 55e-12 if vdd < 1.17 else 35e-12
    return gate * (4 * (code >> 4) + 2 * (code >> 3 & 1) + 16)


def dram_driver(node, name, levels_at, start, stop, high):
    """40 ohm DRAM driver with 60 ps edges, on from start to stop, open otherwise."""
    points, level = [(0.0, levels_at(0.0))], levels_at(0.0)
    for edge in np.arange(start, stop + PERIOD / 4, PERIOD / 2):
        new = levels_at(edge + 1e-12)
        if new != level:
            points += [(edge, level), (edge + DRAM_EDGE, new)]
            level = new
    on = [(0.0, 0), (start - 20e-12, 0), (start - 10e-12, 1), (stop, 1), (stop + 10e-12, 0)]
    return (f"vsrc_{name} src_{name} 0 {pwl([(t, v * high) for t, v in points])}\n"
            f"sdrv_{name} src_{name} mid_{name} on_{name} 0 dram_switch\n"
            f"rdrv_{name} mid_{name} {node} 40\n"
            f"von_{name} on_{name} 0 {pwl(on)}\n")


def deck(header_text, netlist_path, code, vdd, channel_file):
    """Strobe path from the DQS pads to both phases, loaded by both slicers and both deser4."""
    start, first_rise, stop = schedule()
    vddq = float(re.search(r"(?m)^\.param\s+vddq\s*=\s*([0-9.]+)", header_text)[1])
    end = stop + line_bound(vdd, code) + TAIL

    # DQS_t high in the first half of every period after the static preamble
    def true_level(t):
        return 1 if t >= first_rise and ((t - first_rise) % PERIOD) < PERIOD / 2 else 0

    lines = ["* Mulstro strobe path bench", header_text, f".include {Path(netlist_path).resolve()}"]
    lines += [f".include {ROOT / level}" for level in SPICE_LEVELS]
    lines += [f".include {Path(channel_file).resolve()}",
              ".model dram_switch sw vt=0.5 vh=0.1 ron=0.01 roff=1e9",
              "vdd vdd 0 {vdd}", "vddq vddq 0 {vddq}", "vddq_dram vddq_dram 0 {vddq}"]

    # DQS pair: DRAM drivers, the pair's own channel copy, termination legs at the pads
    termination = tie(bits_msb(TERMINATION_CODE, 7))
    lines += [dram_driver("dqs_t_dram", "t", true_level, start, stop, "{vddq}"),
              dram_driver("dqs_c_dram", "c", lambda t: 1 - true_level(t), start, stop, "{vddq}"),
              "xchdqs dqs_c_pad dqs_t_pad quiet_pad dqs_c_dram dqs_t_dram quiet_dram channel3",
              "rquiet_pad quiet_pad vddq_dram 60", "rquiet_dram quiet_dram vddq_dram 60",
              f"xtermt dqs_t_pad {termination} vddq 0 dqs_termination",
              f"xtermc dqs_c_pad {termination} vddq 0 dqs_termination"]

    # gate enable through 50 ohm, rising in the static preamble as it reaches the gate
    enable_at = start + PREAMBLE / 2 + channel.delay_s()
    lines += [f"ven enable_s 0 {pwl([(0, 0), (enable_at, 0), (enable_at + BENCH_EDGE, vdd)])}",
              "ren enable_s enable 50"]

    # strobe path at the code
    lines.append(f"xpath dqs_t_pad dqs_c_pad enable {tie(bits_msb(code, 8))} strobe strobe_b clk500 clk250 "
                 "vdd vdd 0 strobe_path")

    # loads: both slicers, each retimed by a deser4 on the opposite phase, and 12 fF of wire a phase
    high, low = 0.75 * vddq + SLICER_OFFSET, 0.75 * vddq - SLICER_OFFSET
    lines += [f"vref ref 0 {0.75 * vddq:.4f}", f"vhigh dq_high 0 {high:.4f}", f"vlow dq_low 0 {low:.4f}",
              "xeven dq_high ref strobe even_q even_qb vdd 0 slicer",
              "xodd dq_low ref strobe_b odd_q odd_qb vdd 0 slicer",
              "xdeseven even_q strobe_b clk500 clk250 e3 e2 e1 e0 vdd 0 deser4",
              "xdesodd odd_q strobe clk500 clk250 o3 o2 o1 o0 vdd 0 deser4",
              "xdqbe even_qb 0 cparasitic C=12f", "xdqbo odd_qb 0 cparasitic C=12f",
              "xwst strobe 0 cparasitic C=12f", "xwsb strobe_b 0 cparasitic C=12f"]

    lines += [".options reltol=2e-3 klu", ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", "option numdgt=7", f"tran {STEP:.3e} {end:.5e}",
              f"wrdata waves.txt {' '.join(SAVED)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossings(t, v, level, rising=True):
    above = v > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def phase_figures(t, v, vdd, after, cycles):
    """Duty cycle and swing of one phase over its cycles that begin after the given time."""
    rises = crossings(t, v, vdd / 2, True)
    falls = crossings(t, v, vdd / 2, False)
    rises = rises[rises > after]
    if len(rises) < cycles + 1:
        raise ValueError(f"the phase rose {len(rises)} times after {after:.3e} s, fewer than {cycles + 1}")
    highs, lows, duties = [], [], []
    for begin, finish in zip(rises[:cycles], rises[1:cycles + 1]):
        fall = falls[(falls > begin) & (falls < finish)]
        if len(fall) != 1:
            raise ValueError(f"the phase fell {len(fall)} times in the cycle from {begin:.4e} s")
        span = (t >= begin) & (t <= finish)
        highs.append(float(v[span].max()))
        lows.append(float(v[span].min()))
        duties.append(float((fall[0] - begin) / (finish - begin)))
    return {"high_v": min(highs), "low_v": max(lows), "duty": float(np.mean(duties)),
            "period_s": float(np.mean(np.diff(rises[:cycles + 1]))), "rises": rises}


def reset_level(t, clock, outputs, vdd, after, cycles):
    """Lowest level that either StrongARM output reaches at the end of each reset (clock low) phase."""
    falls = crossings(t, clock, vdd / 2, False)
    rises = crossings(t, clock, vdd / 2, True)
    falls = falls[falls > after]
    if len(falls) < cycles:
        raise ValueError(f"the slicer clock fell {len(falls)} times after {after:.3e} s, fewer than {cycles}")
    worst = None
    for fall in falls[:cycles]:
        rise = rises[rises > fall]
        if not len(rise):
            raise ValueError(f"the slicer clock never rose after {fall:.4e} s")
        span = (t >= fall) & (t <= rise[0])
        level = min(float(output[span].max()) for output in outputs)
        worst = level if worst is None else min(worst, level)
    return worst


def node_lag(t, v, vdd, pad):
    """Settled delay from the pads' rising crossings to the node's edges that follow them.

    A node that rests high before the first pad crossing inverts the strobe, so its falling
    edges are the ones that follow the pads' rising edges.
    """
    before = v[t <= pad[0]]
    if not len(before):
        raise ValueError("no samples before the first pad crossing")
    edges = crossings(t, v, vdd / 2, rising=bool(before[-1] < vdd / 2))
    edges = edges[edges > pad[0]]
    count = min(len(edges), len(pad), CYCLES)
    if count <= SETTLED:
        raise ValueError(f"the node switched {len(edges)} times after the first pad crossing")
    return float(np.mean(edges[SETTLED:count] - pad[SETTLED:count]))


def split(waves, vdd, pad):
    """Each block's share of the delay from the pads to the true phase."""
    t = waves["time"]
    shares, before = {}, 0.0
    for name, node in BLOCKS:
        if node not in waves:
            raise ValueError(f"the waves hold no {node}")
        lag = node_lag(t, waves[node], vdd, pad)
        shares[f"block_{name}_s"] = lag - before
        before = lag
    return shares


def figures(waves, vdd, first_rise):
    """Bench figures from the saved waves."""
    t = waves["time"]
    pad = crossings(t, waves["v(dqs_t_pad)"] - waves["v(dqs_c_pad)"], 0.0)
    pad = pad[pad > first_rise - PERIOD / 4]
    if len(pad) < SETTLED + 2:
        raise ValueError(f"the DQS pads crossed {len(pad)} times, fewer than {SETTLED + 2}")

    # phases from the first strobe edge after the first pad crossing
    strobe = phase_figures(t, waves["v(strobe)"], vdd, pad[0], CYCLES - 1)
    complement = phase_figures(t, waves["v(strobe_b)"], vdd, strobe["rises"][0], CYCLES - 2)
    rises = strobe["rises"]
    lags = rises[:len(pad)] - pad[:len(rises)]
    result = {
        "pad_to_strobe_s": float(np.mean(lags[SETTLED:CYCLES])),
        "first_edge_lag_s": float(lags[0] - np.mean(lags[SETTLED:CYCLES])),
        "duty_true": strobe["duty"], "duty_complement": complement["duty"],
        "swing_low_v_true": strobe["low_v"], "swing_high_v_true": strobe["high_v"],
        "swing_low_v_complement": complement["low_v"], "swing_high_v_complement": complement["high_v"],
        "strobe_period_s": strobe["period_s"],
    }
    # DQS receiver output against the pads, ahead of the gate
    rx = crossings(t, waves["v(xpath.rx_out)"], vdd / 2)
    rx = rx[rx > pad[0]]
    count = min(len(rx), len(pad), CYCLES)
    if count <= SETTLED:
        raise ValueError(f"the DQS receiver output rose {len(rx)} times after the first pad crossing")
    result["pad_to_rx_s"] = float(np.mean(rx[SETTLED:count] - pad[SETTLED:count]))
    result.update(split(waves, vdd, pad))

    result["swing_low_v"] = max(strobe["low_v"], complement["low_v"])
    result["swing_high_v"] = min(strobe["high_v"], complement["high_v"])

    # falling crossing of the complement against the rising crossing of the true phase
    falls = crossings(t, waves["v(strobe_b)"], vdd / 2, False)
    skews = [float(falls[np.argmin(abs(falls - rise))] - rise) for rise in rises[SETTLED:CYCLES]]
    result["phase_skew_s"] = float(np.mean(skews))

    # each StrongARM resets both outputs while its clock is low, then decides
    settle = rises[1]
    result["reset_even_v"] = reset_level(t, waves["v(strobe)"], [waves["v(xeven.op)"], waves["v(xeven.on)"]],
                                         vdd, settle, CYCLES - 3)
    result["reset_odd_v"] = reset_level(t, waves["v(strobe_b)"], [waves["v(xodd.op)"], waves["v(xodd.on)"]],
                                        vdd, settle, CYCLES - 3)
    # decisions, settled, in the middle of each slicer's own evaluation
    settled = rises[SETTLED:CYCLES] + 0.25 * PERIOD
    result["even_q_v"] = float(np.interp(settled, t, waves["v(even_q)"]).min())
    result["odd_q_v"] = float(np.interp(settled + 0.5 * PERIOD, t, waves["v(odd_q)"]).max())
    result["slicers_reset"] = bool(min(result["reset_even_v"], result["reset_odd_v"]) > HIGH_LIMIT * vdd
                                   and result["even_q_v"] > HIGH_LIMIT * vdd and result["odd_q_v"] < LOW_LIMIT * vdd)
    return result


def read_waves(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names):
        raise spice.SimulationError(f"{path}: {data.shape} values for {len(names)} names")
    return {name.lower(): data[:, n] for n, name in enumerate(names)}


def measure(header_path: Path, netlist_path: Path, folder: Path, vdd: float, code: int = 0) -> dict:
    """Run the bench at one delay code and return its figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    channel_file = folder / "channel3.sp"
    channel_file.write_text(channel.spice_subckt("channel3"))
    text = deck(Path(header_path).read_text(), netlist_path, code, vdd, channel_file)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(text, folder, timeout=TIMEOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = figures(read_waves(folder / "waves.txt"), vdd, schedule()[1])
    result["cpu_s"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return result


def passes(result, vdd):
    """Limits of the phases and the slicers' reset."""
    return (result["swing_low_v"] < LOW_LIMIT * vdd and result["swing_high_v"] > HIGH_LIMIT * vdd
            and all(DUTY_LIMITS[0] <= result[name] <= DUTY_LIMITS[1] for name in ("duty_true", "duty_complement"))
            and result["slicers_reset"])


def subckt_names(text):
    return [match.lower() for match in re.findall(r"(?mi)^\.subckt\s+(\S+)", text)]


def swap_cells(text, extracted):
    """Leaf netlists with the named cells' schematics replaced by their extracted netlists."""
    for path in extracted:
        path = Path(path)
        if not path.exists():
            raise FileNotFoundError(f"{path} is missing, run signoff extract first")
        drawn = path.read_text()
        names = subckt_names(drawn)
        if len(names) != 1:
            raise ValueError(f"{path} holds {len(names)} subcircuits, not one")
        pattern = re.compile(rf"(?msi)^\.subckt\s+{re.escape(names[0])}\s.*?^\.ends\b[^\n]*\n?")
        text, found = pattern.subn("", text)
        if found != 1:
            raise ValueError(f"the leaf netlists hold {found} subcircuits named {names[0]}, not one")
        text += "\n" + drawn
    return text


def setting(name, fallback):
    return os.environ.get(f"SIGNOFF_{name.upper()}", fallback)


def main():
    parser = argparse.ArgumentParser(description="strobe path: phase swing, duty cycle and slicer reset")
    parser.add_argument("--corner", default=setting("corner", "tt"))
    parser.add_argument("--header", help="corner header, for crossed corners")
    parser.add_argument("--vdd", type=float, help="supply of the header, for crossed corners")
    parser.add_argument("--netlist", help="leaf cells in one file")
    parser.add_argument("--extracted", nargs="+", default=[],
                        help="drawn cells whose build/extracted/CELL.spice replaces their schematic")
    parser.add_argument("--codes", type=int, nargs="+", default=CODES)
    parser.add_argument("--dir", default=setting("dir", ""))
    args = parser.parse_args()

    header = Path(args.header or setting("header", ROOT / "build" / "corner" / f"{args.corner}.spice"))
    vdd = args.vdd or float(setting("vdd", corner.corners()[args.corner]["vdd"]))
    folder = Path(args.dir or ROOT / "build" / "strobe" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if args.netlist or "SIGNOFF_NETLIST" in os.environ:
        netlist = Path(args.netlist or os.environ["SIGNOFF_NETLIST"])
    else:
        netlist = folder / "cells.spice"
        netlist.write_text("".join(part.read_text() for part in sorted((ROOT / "build" / "wrapped").glob("*.spice"))))
    if args.extracted:
        text = swap_cells(netlist.read_text(), [ROOT / "build" / "extracted" / f"{cell}.spice" for cell in args.extracted])
        netlist = folder / "cells_extracted.spice"
        netlist.write_text(text)
        print(f"strobe bench: extracted {' '.join(args.extracted)}", file=sys.stderr, flush=True)

    failures, delays = 0, {}
    for code in args.codes:
        print(f"strobe bench: {header.name} at code {code}", file=sys.stderr, flush=True)
        try:
            result = measure(header, netlist, folder / f"code{code}", vdd, code)
        except (spice.SimulationError, ValueError) as error:
            print(f"strobe bench failed at code {code}: {error}", file=sys.stderr)
            return 1
        good = passes(result, vdd)
        failures += not good
        delays[code] = result["pad_to_strobe_s"]
        for name, value in result.items():
            print(f"code{code}_{name} = {float(value):.6g}")
        print(f"code{code}_pass = {int(good)}", flush=True)
        print(f"strobe bench: code {code} {'meets' if good else 'MISSES'} the limits", file=sys.stderr, flush=True)
    if 0 in delays and MARGIN_CODES in delays:
        inside = delays[MARGIN_CODES] < FIRST_BIT_BOUND
        failures += not inside
        print(f"code0_plus{MARGIN_CODES}_s = {delays[MARGIN_CODES]:.6g}")
        print(f"code0_plus{MARGIN_CODES}_pass = {int(inside)}")
    print(f"failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
