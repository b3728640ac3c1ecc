"""Transistor lane bench"""

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import channel, delay, measure, spice, vref, zq

ROOT = Path(__file__).resolve().parent.parent
UI = 500e-12
T_START = 0.2e-9
WORD_BITS = 8
WRITE_WORDS = 17
READ_BITS = 144
WRITE_SEED = 0x7F
READ_SEED = 0x35
NEIGHBOUR_SEEDS = (0x5A, 0x2B)
DRAM_EDGE = 60e-12
DRAM_PHASE = 0.13e-9
SERIALIZER_SLOTS = 3
BENCH_EDGE = 50e-12
TRAN_STEP = 20e-12
LANE_TIMEOUT = 5400
PROBE_TIMEOUT = 1200
READ_GAP = 6e-9
SPICE_LEVELS = ["spice/serializer.sp", "spice/driver.sp", "spice/delay_line.sp", "spice/receiver.sp"]


@dataclass
class Codes:
    pu: int = 64
    pd: int = 64
    vref_a: int = 30
    vref_b: int = 30
    delay: int = 0
    gate_on: int = 0
    gate_off: int = 0
    notes: dict = field(default_factory=dict)


@dataclass
class Plan:
    """Times of one bench run, in seconds."""

    write_words: int
    read_bits: int
    read_start: float
    stop: float

    @property
    def write_first_word(self):
        return 1

    @property
    def write_end(self):
        return T_START + 4e-9 * (self.write_first_word + self.write_words)

    @property
    def read_data(self):
        return self.read_start + 2e-9

    @property
    def read_end(self):
        return self.read_data + self.read_bits * UI


def bits_msb(value, width):
    return [(value >> (width - 1 - n)) & 1 for n in range(width)]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.5e} {v}" for t, v in points) + ")"


def levels(t0, values, high, low, edge, step=UI):
    """Piecewise-linear wave that takes values[n] at t0 + n step, moving with the given edge."""
    points, level = [(0.0, high if values[0] else low)], values[0]
    for n, value in enumerate(values):
        if value != level:
            time = t0 + n * step
            points += [(time, high if level else low), (time + edge, high if value else low)]
            level = value
    return pwl(points)


def windows(spans, high=1):
    """0 outside the spans, high inside them."""
    points = [(0.0, 0)]
    for start, stop in spans:
        points += [(start, 0), (start + 10e-12, high)] if start > 0 else [(0.0, high)]
        points += [(stop, high), (stop + 10e-12, 0)]
    if len(points) > 1 and points[1][0] == 0.0:
        points.pop(0)
    return pwl(points)


def bench_clock(name, period, vdd):
    half = period / 2 - BENCH_EDGE
    return (f"v{name} {name}_s 0 pulse(0 {vdd} {T_START:.5e} {BENCH_EDGE:.5e} {BENCH_EDGE:.5e} {half:.5e} {period:.5e})\n"
            f"r{name} {name}_s {name} 50\n")


def word_sources(prefix, stream, vdd):
    """Eight serializer inputs: word k carries stream[8k:8k+8], bit 0 first on the wire."""
    lines = []
    for bit in range(WORD_BITS):
        values = stream[bit::WORD_BITS]

        # words change 150 ps after each clk250 rising edge, as the RTL's register would
        wave = levels(T_START + 150e-12, values, vdd, 0, BENCH_EDGE, step=4e-9)
        lines.append(f"v{prefix}{bit} {prefix}{bit}_s 0 {wave}\nr{prefix}{bit} {prefix}{bit}_s {prefix}{bit} 50\n")
    return "".join(lines)


def tie(bit):
    return "vdd" if bit else "0"


def code_nodes(value, width):
    return " ".join(tie(bit) for bit in bits_msb(value, width))


def pod_end(node, name, t0, pattern, drive_spans, term_spans):
    """One end of a conductor: 40 ohm driver in the drive spans, 60 ohm to VDDQ in the termination spans."""
    wave = levels(t0, pattern, "{vddq}", 0, DRAM_EDGE)
    return (f"vsrc_{name} src_{name} 0 {wave}\n"
            f"sdrv_{name} src_{name} mid_{name} on_{name} 0 bench_switch\n"
            f"rdrv_{name} mid_{name} {node} 40\n"
            f"von_{name} on_{name} 0 {windows(drive_spans)}\n"
            f"sterm_{name} vddq_dram tmid_{name} term_{name} 0 bench_switch\n"
            f"rterm_{name} tmid_{name} {node} 60\n"
            f"vterm_{name} term_{name} 0 {windows(term_spans)}\n")


@dataclass
class Deck:
    text: str
    plan: Plan
    sent_write: list
    sent_read: list


def dram_patterns(plan):
    """DRAM grid from four UI before the read: static preamble, toggling preamble, data, one postamble cycle."""
    dram_t0 = plan.read_start - 4 * UI
    slots = int(round((plan.stop - dram_t0) / UI)) + 2
    dq, dqs = [1] * slots, [1] * slots
    for n in range(slots):
        t = dram_t0 + n * UI + 1e-13
        if t < plan.read_start:
            continue
        if t < plan.read_start + 1e-9 or t >= plan.read_end + 1e-9:
            dqs[n] = 0
        else:
            dqs[n] = 1 - (n % 2)
    first_data = int(round((plan.read_data - dram_t0) / UI))
    read_bits = measure.prbs7(plan.read_bits, seed=READ_SEED)
    dq[first_data:first_data + plan.read_bits] = read_bits
    return dram_t0, dq, dqs, read_bits


def dqs_spans(plan):
    return [(plan.read_start, plan.read_end + 2e-9)]


def gate_words(codes, word_count):
    gate = [0] * (word_count * WORD_BITS)
    for slot in range(max(codes.gate_on, 0), min(codes.gate_off, len(gate))):
        gate[slot] = 1
    return gate


def deck_head(title, header, netlist, channel_file, vdd):
    lines = [f"* {title}\n.include {header}\n.include {netlist}\n"]
    lines += [f".include {ROOT / level}\n" for level in SPICE_LEVELS]
    lines.append(f".include {channel_file}\n")
    lines.append(".model bench_switch sw vt=0.5 vh=0.1 ron=0.01 roff=1e9\n")
    lines.append("vdd vdd 0 {vdd}\nvddq vddq 0 {vddq}\nvddq_dram vddq_dram 0 {vddq}\n")

    # bench clocks through 50 ohm with 50 ps edges
    for name, period in (("clk250", 4e-9), ("clk500", 2e-9), ("clk1g", 1e-9)):
        lines.append(bench_clock(name, period, vdd))
    return lines


def strobe_lines(drive, codes, dram_t0, dqs):
    """DQS pair: DRAM drivers, its own channel copy, and the pull-up legs that terminate it."""
    pu = code_nodes(codes.pu, 7)
    return [f"xtermt dqs_t_pad {pu} vddq 0 dqs_termination\n",
            f"xtermc dqs_c_pad {pu} vddq 0 dqs_termination\n",
            "xchdqs dqs_c_pad dqs_t_pad quiet_pad dqs_c_dram dqs_t_dram quiet_dram channel3\n",
            "rquiet_pad quiet_pad vddq_dram 60\nrquiet_dram quiet_dram vddq_dram 60\n",
            pod_end("dqs_t_dram", "dqst", dram_t0, dqs, drive, []),
            pod_end("dqs_c_dram", "dqsc", dram_t0, [1 - b for b in dqs], drive, [])]


def deck_tail(plan, saved):
    return (f".options reltol=2e-3 klu\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            f"option numdgt=7\ntran {TRAN_STEP:.3e} {plan.stop:.5e}\nwrdata waves.txt {saved}\nrusage all\n.endc\n.end\n")


def lane_deck(header, netlist, channel_file, codes, plan, vdd):
    """The whole transistor lane: write burst, then read burst, on one wire."""
    word_count = int((plan.stop - T_START) / 4e-9) + 2
    write_bits = measure.prbs7(plan.write_words * WORD_BITS, seed=WRITE_SEED)

    # write words, ones while idle so the pad rests high
    stream = [1] * (word_count * WORD_BITS)
    first = plan.write_first_word * WORD_BITS
    stream[first:first + len(write_bits)] = write_bits
    dram_t0, dq, dqs, read_bits = dram_patterns(plan)
    dram_drive = [(plan.read_start - 1e-9, plan.read_end + 1e-9)]
    write_term = [(0.0, plan.read_start - 2e-9)]
    controller_drive = [(T_START + 4e-9, plan.read_start - 3e-9)]

    lines = deck_head("Mulstro transistor lane", header, netlist, channel_file, vdd)

    # words and drive enable through 50 ohm
    lines.append(word_sources("d", stream, vdd))
    lines.append(word_sources("g", gate_words(codes, word_count), vdd))
    lines.append(f"vdrive drive_s 0 {windows(controller_drive, vdd)}\nrdrive drive_s drive_en 50\n")

    # write serializer, gate serializer and DQ driver
    pu, pd = code_nodes(codes.pu, 7), code_nodes(codes.pd, 7)
    lines.append("xser d0 d1 d2 d3 d4 d5 d6 d7 clk250 clk500 clk1g ser_q vdd 0 serializer\n")
    lines.append("xgser g0 g1 g2 g3 g4 g5 g6 g7 clk250 clk500 clk1g gate_en vdd 0 serializer\n")
    lines.append(f"xdrv dq_pad ser_q drive_en vdd {pu} {pd} vdd vddq 0 driver\n")

    # receiver
    va, vb, line = code_nodes(codes.vref_a, 6), code_nodes(codes.vref_b, 6), code_nodes(codes.delay, 8)
    lines.append(f"xrcv dq_pad dqs_t_pad dqs_c_pad gate_en {va} {vb} {line} e3 e2 e1 e0 o3 o2 o1 o0 strobe4 vdd vddq 0 receiver\n")

    # DQ between its neighbours, the DRAM model, and the neighbours, which run both ways like DQ
    lines.append("xchdq nb1_pad dq_pad nb2_pad nb1_dram dq_dram nb2_dram channel3\n")
    lines.append(pod_end("dq_dram", "dq", dram_t0, dq, dram_drive, write_term))
    for index, seed in enumerate(NEIGHBOUR_SEEDS, 1):
        far = measure.prbs7(len(dq), seed=seed)
        near = measure.prbs7(word_count * WORD_BITS, seed=seed ^ 0x11)
        lines.append(pod_end(f"nb{index}_dram", f"nb{index}d", dram_t0, far, dram_drive, write_term))
        lines.append(pod_end(f"nb{index}_pad", f"nb{index}c", T_START + 7 * UI, near, controller_drive,
                             [(plan.read_start - 3e-9, plan.stop)]))
    lines += strobe_lines(dqs_spans(plan), codes, dram_t0, dqs)

    saved = ("v(dq_pad) v(dq_dram) v(dqs_t_pad) v(dqs_c_pad) v(gate_en) v(ser_q) v(strobe4) v(clk1g) "
             "v(xrcv.strobe) v(e0) v(e1) v(e2) v(e3) v(o0) v(o1) v(o2) v(o3) i(vdd) i(vddq)")
    lines.append(deck_tail(plan, saved))
    return Deck("".join(lines), plan, write_bits, read_bits)


def probe_deck(header, netlist, channel_file, codes, plan, vdd):
    """Strobe path alone at one delay code, loaded by a slicer and a deser4 on each phase."""
    word_count = int((plan.stop - T_START) / 4e-9) + 2
    dram_t0, _, dqs, read_bits = dram_patterns(plan)
    lines = deck_head("Mulstro strobe path probe", header, netlist, channel_file, vdd)
    lines.append(word_sources("g", gate_words(codes, word_count), vdd))
    lines.append("xgser g0 g1 g2 g3 g4 g5 g6 g7 clk250 clk500 clk1g gate_en vdd 0 serializer\n")
    lines += strobe_lines(dqs_spans(plan), codes, dram_t0, dqs)
    line = code_nodes(codes.delay, 8)
    lines.append(f"xpath dqs_t_pad dqs_c_pad gate_en {line} strobe strobe_b clk500 clk250 vdd 0 strobe_path\n")

    # the receiver's loads on each phase
    lines.append("vref ref 0 {0.75 * vddq}\n")
    lines.append("xeven ref 0 strobe even_q even_qb vdd 0 slicer\nxodd ref 0 strobe_b odd_q odd_qb vdd 0 slicer\n")
    lines.append("xdeseven even_q strobe_b clk500 clk250 e3 e2 e1 e0 vdd 0 deser4\n")
    lines.append("xdesodd odd_q strobe clk500 clk250 o3 o2 o1 o0 vdd 0 deser4\n")
    lines.append("xwst strobe 0 cparasitic C=12f\nxwsb strobe_b 0 cparasitic C=12f\n")
    lines.append(deck_tail(plan, "v(dqs_t_pad) v(dqs_c_pad) v(gate_en) v(strobe) v(xpath.rx_out) v(clk250)"))
    return Deck("".join(lines), plan, [], read_bits)


def read_waves(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names):
        raise spice.SimulationError(f"{path}: {data.shape} values for {len(names)} names")
    return {name.lower(): data[:, n] for n, name in enumerate(names)}


def crossings(t, v, level, rising=True):
    above = v > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def deserialised(waves, vdd, infer=False):
    """Read bits from the eight deser4 outputs, each sampled mid-way between its own loads.

    A deser4 loads q[0] to q[3] one strobe period apart, so with infer an output that never
    changed (possible in a short burst) takes its load phase from another output of its deser4.
    """
    t = waves["time"]
    strobe4 = crossings(t, waves["v(strobe4)"], vdd / 2)
    if len(strobe4) < 2:
        raise spice.SimulationError("strobe4 toggled fewer than twice")
    period, slot = 4e-9, 1e-9
    phases = {}
    for name in ("e0", "e1", "e2", "e3", "o0", "o1", "o2", "o3"):
        v = waves[f"v({name})"]
        changes = np.sort(np.concatenate([crossings(t, v, vdd / 2, True), crossings(t, v, vdd / 2, False)]))
        changes = changes[(changes > strobe4[0]) & (changes < strobe4[-1] + period)]
        if len(changes):
            phases[name] = float(np.median((changes - strobe4[0]) % period))
        elif not infer:
            raise spice.SimulationError(f"deser4 output {name} never changed during the read burst")

    # loads of each output, then every bit in the order of its load
    found = []
    for name in ("e0", "e1", "e2", "e3", "o0", "o1", "o2", "o3"):
        if name not in phases:
            known = [other for other in phases if other[0] == name[0]]
            if not known:
                raise spice.SimulationError(f"no output of the deser4 of {name} changed during the read burst")
            phases[name] = (phases[known[0]] + (int(name[1]) - int(known[0][1])) * slot) % period
        loads = strobe4[0] + phases[name] + period * np.arange(0, int((strobe4[-1] - strobe4[0]) / period) + 2)
        loads = loads[loads + period / 2 <= t[-1]]
        values = measure.sample(t, waves[f"v({name})"], loads + period / 2, vdd / 2)
        found += list(zip(loads, values))
    found.sort()
    return [bit for _, bit in found]


def run_lane(header, netlist, folder, codes, vdd, plan):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    channel_file = folder / "channel3.sp"
    channel_file.write_text(channel.spice_subckt("channel3"))
    deck = lane_deck(header, netlist, channel_file, codes, plan, vdd)
    spice.run(deck.text, folder, timeout=LANE_TIMEOUT)
    return deck, read_waves(folder / "waves.txt")


def figures(deck, waves, vdd, vddq):
    plan = deck.plan
    t = waves["time"]
    result = {}

    # write: DRAM samples at the centre of its own eye
    window = (t > T_START + 4e-9 * plan.write_first_word) & (t < plan.write_end + 8e-9)
    at_dram = waves["v(dq_dram)"][window]
    middle = (np.percentile(at_dram, 2) + np.percentile(at_dram, 98)) / 2
    start = t[window][0]
    eye_w = measure.eye(t[window], at_dram, UI, start, threshold=middle)
    times = np.arange(start + eye_w["centre_s"], plan.write_end + 8e-9, UI)
    times = times[times > T_START + 4e-9 * plan.write_first_word]
    got = measure.sample(t, waves["v(dq_dram)"], times, middle)
    written = measure.compare_bits(deck.sent_write, got, max_shift=40)
    result["write_bits"], result["write_errors"] = written["bits"], written["errors"]

    # read: bits from the deserialisers, and the eye at the slicer input
    received = deserialised(waves, vdd)
    read = measure.compare_bits(deck.sent_read, received, max_shift=40)
    result["read_bits"], result["read_errors"] = read["bits"], read["errors"]
    span = (t > plan.read_data + 2 * UI) & (t < plan.read_end - 2 * UI)
    eye_r = measure.eye(t[span], waves["v(dq_pad)"][span], UI, t[span][0])
    result["read_eye_height_mv"] = 1e3 * eye_r["height_v"]
    result["read_eye_width_ui"] = eye_r["width_ui"]

    # rate from the bench's 1 GHz clock: two bits a cycle
    edges = crossings(t, waves["v(clk1g)"], vdd / 2)
    # crossings are interpolated, so the rate is good to about 1e-6; print it to 4 digits
    result["rate_gbps"] = round(2.0 / float(np.mean(np.diff(edges))) / 1e9, 3)

    # read energy: slice supplies over the read burst, termination included
    burst = (plan.read_data, plan.read_end)
    result["read_energy_pj_per_bit"] = 1e12 * measure.energy_per_bit(
        t, [-waves["i(vdd)"], -waves["i(vddq)"]], [vdd, vddq], burst[0], burst[1], plan.read_bits)
    return result


def lane_plan():
    """Write burst, a gap, then the read burst with its preamble on the DRAM's own phase."""
    plan = Plan(write_words=WRITE_WORDS, read_bits=READ_BITS, read_start=0.0, stop=0.0)
    plan.read_start = T_START + DRAM_PHASE + UI * round((plan.write_end + READ_GAP - T_START) / UI)
    plan.stop = plan.read_end + 4e-9
    return plan


def front_end(header, netlist, folder, pu_code, vdd):
    """Short read through the strobe path at delay code 0: delays and gate timing."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    channel_file = folder / "channel3.sp"
    channel_file.write_text(channel.spice_subckt("channel3"))
    plan = Plan(write_words=0, read_bits=16, read_start=T_START + DRAM_PHASE + 16 * UI, stop=0)
    plan.stop = plan.read_end + 4e-9
    probe = Codes(pu=pu_code, delay=0)

    # open the gate before the static preamble reaches it, close it after the postamble
    probe.gate_on = int((plan.read_start - T_START) / UI) - SERIALIZER_SLOTS
    probe.gate_off = int((plan.read_end + 1.5e-9 - T_START) / UI) - SERIALIZER_SLOTS
    deck = probe_deck(header, netlist, channel_file, probe, plan, vdd)
    spice.run(deck.text, folder, timeout=PROBE_TIMEOUT)
    waves = read_waves(folder / "waves.txt")
    t = waves["time"]

    # strobe at the pads and after the line, the gate's input, and the gate enable
    first_rise = plan.read_start + 1e-9
    pad = crossings(t, waves["v(dqs_t_pad)"] - waves["v(dqs_c_pad)"], 0.0)
    strobe = crossings(t, waves["v(strobe)"], vdd / 2)
    rx_rise = crossings(t, waves["v(xpath.rx_out)"], vdd / 2)
    enable = crossings(t, waves["v(gate_en)"], vdd / 2)
    pad, strobe = pad[pad > first_rise - 0.2e-9], strobe[strobe > first_rise - 0.2e-9]
    rx_rise = rx_rise[rx_rise > first_rise]
    if not len(pad) or not len(strobe) or not len(rx_rise) or not len(enable):
        raise spice.SimulationError("strobe probe: the strobe did not pass the receiver, gate and line")
    return {
        "pad_to_strobe_s": float(strobe[0] - pad[0]),
        "source_to_rx_s": float(rx_rise[0] - first_rise),
        "serializer_latency_s": float(enable[0] - (T_START + probe.gate_on * UI)),
    }


def read_levels(header, netlist, folder, pu_code):
    """DQ levels at the pad while reading: DRAM 40 ohm pull-down or idle, against the pull-up legs."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    channel_file = folder / "channel3.sp"
    channel_file.write_text(channel.spice_subckt("channel3"))
    pu = code_nodes(pu_code, 7)
    deck = (f"* Mulstro read levels\n.include {header}\n.include {netlist}\n.include {ROOT / 'spice/driver.sp'}\n"
            f".include {channel_file}\nvdd vdd 0 {{vdd}}\nvddq vddq 0 {{vddq}}\n"
            f"xterm pad {pu} vddq 0 dqs_termination\n"
            "xch 0 pad 0 far_a far far_b channel3\nrdram far 0 40\nrfa far_a 0 1\nrfb far_b 0 1\n"
            ".control\nset num_threads=1\nop\nprint v(pad) v(vddq)\n.endc\n.end\n")
    log = spice.run(deck, folder, timeout=PROBE_TIMEOUT)
    if "v(pad)" not in log.lower() or "v(vddq)" not in log.lower():
        raise spice.SimulationError("read levels: the operating point printed no pad voltage")
    low = float(re.search(r"(?im)^v\(pad\)\s*=\s*(\S+)", log)[1])
    high = float(re.search(r"(?im)^v\(vddq\)\s*=\s*(\S+)", log)[1])
    return low, high


def choose_codes(header, netlist, folder, vdd, plan, sweep=True):
    """Codes from short block runs at this corner, until the training logic provides them."""
    folder = Path(folder)
    text = header.read_text()
    netlists = [netlist] + [ROOT / level for level in SPICE_LEVELS]
    codes = Codes()

    # ZQ: pull-up against 240 ohm, then pull-down against the calibrated pull-up
    calibration = zq.calibrate(text, netlists, folder / "zq")
    codes.pu, codes.pd = calibration["pu_code"], calibration["pd_code"]
    report("zq", pu_code=codes.pu, pd_code=codes.pd)

    # reference taps: the middle of the read levels
    low, high = read_levels(header, netlist, folder / "levels", codes.pu)
    voltages = vref.taps(text, netlists, folder / "vref")
    codes.vref_a = codes.vref_b = vref.pick(voltages, (low + high) / 2)
    report("vref", low_v=low, high_v=high, code=codes.vref_a)

    # strobe path and gate timing at delay code 0
    timing = front_end(header, netlist, folder / "probe", codes.pu, vdd)
    report("strobe probe", **timing)

    codes.notes = {"timing": timing, "calibration": calibration, "low_v": low, "high_v": high}
    if not sweep:
        return codes

    # delay: strobe edge at the bit centre, from the earliest edge that can serve
    coarse = list(range(0, 256, 8)) + [255]
    delays = delay.sweep(text, netlists, folder / "delay", coarse)
    codes.delay = pick_delay(delays, timing["pad_to_strobe_s"])
    fine = [code for code in range(max(0, codes.delay - 12), min(256, codes.delay + 13)) if code not in delays]
    delays |= delay.sweep(text, netlists, folder / "delay_fine", fine)
    codes.delay = pick_delay(delays, timing["pad_to_strobe_s"])
    report("delay", code=codes.delay, line_s=delays[codes.delay] - delays[0])

    # gate: open mid static preamble, close mid postamble
    latency = timing["serializer_latency_s"]
    open_at = plan.read_start + timing["source_to_rx_s"] + 0.5e-9
    close_at = plan.read_end + 0.5e-9 + timing["source_to_rx_s"] + 0.5e-9
    codes.gate_on = int(round((open_at - latency - T_START) / UI))
    codes.gate_off = int(round((close_at - latency - T_START) / UI))
    report("gate", on_slot=codes.gate_on, off_slot=codes.gate_off)
    return codes


def pick_delay(delays, pad_to_strobe):
    """Smallest code whose strobe lands a quarter strobe period (one half UI) past a data edge."""
    base = delays[0]
    best, best_error = None, None
    for target in (0.25e-9, 0.75e-9, 1.25e-9, 1.75e-9):
        wanted = target - pad_to_strobe
        if wanted < 0:
            continue
        for code, value in sorted(delays.items()):
            error = abs(value - base - wanted)
            if best_error is None or error < best_error:
                best, best_error = code, error
        if best_error is not None and best_error < 30e-12:
            return best
    if best is None:
        raise spice.SimulationError("no delay code puts the strobe at a bit centre")
    return best


def report(step, **values):
    print(f"{step}: " + ", ".join(f"{name} {value:.4g}" if isinstance(value, float) else f"{name} {value}"
                                  for name, value in values.items()), file=sys.stderr, flush=True)


def setting(name, fallback):
    return os.environ.get(f"SIGNOFF_{name.upper()}", fallback)


def main():
    parser = argparse.ArgumentParser(description="Mulstro transistor lane at one corner")
    parser.add_argument("--corner", default=setting("corner", "tt"))
    args = parser.parse_args()
    corner = corners()[args.corner]
    vdd = float(setting("vdd", corner["vdd"]))
    vddq = float(setting("vddq", corner["params"]["vddq"]))
    folder = Path(setting("dir", ROOT / "build" / "lane" / args.corner)).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # corner header and leaf cells: signoff's, or the build's when run by hand
    header = Path(setting("header", ROOT / "build" / "corner" / f"{args.corner}.spice"))
    netlist = Path(os.environ["SIGNOFF_NETLIST"]) if "SIGNOFF_NETLIST" in os.environ else hand_netlist(folder)

    try:
        plan = lane_plan()
        codes = choose_codes(header, netlist, folder / "blocks", vdd, plan)

        # the whole lane: write burst then read burst on one wire
        report("lane", stop_ns=plan.stop * 1e9)
        deck, waves = run_lane(header, netlist, folder / "lane", codes, vdd, plan)
        result = figures(deck, waves, vdd, vddq)
    except (spice.SimulationError, ValueError) as error:
        print(f"lane failed: {error}", file=sys.stderr)
        return 1

    # figures for signoff, codes for the record
    for name, value in {"pu_code": codes.pu, "pd_code": codes.pd, "vref_code_a": codes.vref_a,
                        "vref_code_b": codes.vref_b, "delay_code": codes.delay}.items():
        print(f"{name} = {value}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


def corners():
    import tomllib
    text = (ROOT / "signoff" / "mulstro.limits.toml").read_text()
    return {corner["name"]: corner for corner in tomllib.loads(text)["corner"]}


def hand_netlist(folder):
    """Every wrapped leaf netlist in one file, for runs outside signoff."""
    path = folder / "cells.spice"
    path.write_text("".join(part.read_text() for part in sorted((ROOT / "build" / "wrapped").glob("*.spice"))))
    return path


if __name__ == "__main__":
    sys.exit(main())
