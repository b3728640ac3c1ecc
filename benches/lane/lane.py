"""Transistor lane bench"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from benches.lane import recovery  # noqa: E402
from benches.logic import run as logic_run  # noqa: E402
from benches.vref import vref  # noqa: E402
from benches.zq import zq  # noqa: E402
from mulstro import channel, measure, spice  # noqa: E402
from mulstro.model import figures as model_figures  # noqa: E402
from mulstro.model import parameters, strobe  # noqa: E402

UI = 500e-12
T_START = 0.2e-9
WORD_BITS = 8
WRITE_WORDS = 16
READ_BITS = 128
WRITE_SEED = 0x7F
READ_SEED = 0x35
READ_DATA = ("complement", "prbs")
STATIC_PREAMBLE = 2e-9
TOGGLING_PREAMBLE = 2e-9
NEIGHBOUR_SEEDS = (0x5A, 0x2B)
DRAM_EDGE = 60e-12
DRAM_PHASE = 0.13e-9
DRAM_DRIVE_LEAD = 1e-9
SERIALIZER_SLOTS = 3
BENCH_EDGE = 50e-12
WINDOW_EDGE = 10e-12
TRAN_STEP = 20e-12
LANE_TIMEOUT = 5400
PROBE_TIMEOUT = 1200
READ_LEAD_UI = 8
CLOCKS_LOW = 0.45e-9
# The read deck runs a whole clk250 period past the last word's loads, because the word's last
# places are captured up to about 6 ns after the burst at the pads, by the burst's phase.
TAIL = 10e-9
WRITE_TAIL = 5e-9
WORD_DELAY = 150e-12
RECEIVER_WIRE = 15e-15
DRAM_VREF = 0.7
DQS_SHARE = 8
DRAM_MODEL = ROOT / "benches" / "lane" / "dram.sp"
WRITE_TESTBENCH = HERE / "tb_write.sv"
LOGIC_TIMEOUT = 300
READ_WINDOW_UI = 23

# Give every node 100 Gohm to ground. The read deck's operating point failed at the ESD diodes
# without it, and with 1 Tohm once the drawn cells went in; over about 20,000 nodes it leaks
# some 0.24 uA.
CONVERGENCE = "rshunt=1e11"

# supplies of the deck: name, value, part of the slice it feeds
SUPPLIES = [
    ("vdd_tx", "{vdd}", "dq"),
    ("vdd_rx", "{vdd}", "dq"),
    ("vddq_dq", "{vddq}", "dq"),
    ("vddq_ref", "{vddq}", "dq"),
    ("vdd_gate", "{vdd}", "dqs"),
    ("vdd_dqs", "{vdd}", "dqs"),
    ("vddq_dqs", "{vddq}", "dqs"),
]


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
    def write_start(self):
        return T_START + 4e-9 * self.write_first_word

    @property
    def write_end(self):
        return T_START + 4e-9 * (self.write_first_word + self.write_words)

    @property
    def first_strobe(self):
        return self.read_start + STATIC_PREAMBLE

    @property
    def read_data(self):
        return self.first_strobe + TOGGLING_PREAMBLE

    @property
    def read_end(self):
        return self.read_data + self.read_bits * UI


@dataclass
class Deck:
    text: str
    plan: Plan
    sent_write: list
    sent_read: list


def bits_msb(value, width):
    return [(value >> (width - 1 - n)) & 1 for n in range(width)]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.5e} {v}" for t, v in points) + ")"


def bench_source(name, node, high, start, changes, edge):
    """Stimulus between 0 and high that starts at start (0 or 1) and steps at each (time, value) change.

    Every step is a tanh whose 50% crossing and 10 to 90% time are those of a linear edge of the
    given length. A constant is a plain source.
    """
    if not changes:
        return f"v{name} {node} 0 {pwl([(0.0, high if start else 0)])}\n"

    # Use a B source, because it sets no breakpoints. Every PWL or PULSE corner is one, and ngspice
    # cuts its step to a tenth of the gap to the next one there, which cost the read deck about 30%
    # of its time points.
    scale = 0.8 * edge / (2 * math.atanh(0.8))
    terms = [f"{'+' if value else '-'} (1+tanh((time-{time:.5e})/{scale:.4e}))/2" for time, value in changes]
    rows = [" ".join(terms[n:n + 6]) for n in range(0, len(terms), 6)]
    return f"b{name} {node} 0 v={high}*({start}\n" + "".join(f"+ {row}\n" for row in rows) + "+ )\n"


def driven(name, node, vdd, start, changes, edge):
    """Bench stimulus on name_s, into node through 50 ohm."""
    return bench_source(name, f"{name}_s", vdd, start, changes, edge) + f"r{name} {name}_s {node} 50\n"


def levels(t0, values, edge, step=UI):
    """Changes that take values[n] at t0 + n step, each crossing 50% half a linear edge after its slot."""
    changes, level = [], values[0]
    for n, value in enumerate(values):
        if value != level:
            changes.append((t0 + n * step + edge / 2, value))
            level = value
    return values[0], changes


def windows(spans):
    """Changes that are 1 inside the spans and 0 outside, with the 10 ps edges of the bench's enables.

    A span that ends at infinity stays on to the end of the run. Ending it at the stop time instead
    would start the tanh edge falling a few ps before the run ends.
    """
    changes, start = [], 0
    for begin, end in spans:
        if begin > 0:
            changes.append((begin + WINDOW_EDGE / 2, 1))
        else:
            start = 1
        if math.isfinite(end):
            changes.append((end + WINDOW_EDGE / 2, 0))
    return start, changes


def bench_clock(name, period, vdd):
    """Clock through 50 ohm, low until its first rise at T_START, with the edges of a PULSE source."""
    first = T_START + BENCH_EDGE / 2
    gain = 2 * math.atanh(0.8) * period / (2 * math.pi * 0.8 * BENCH_EDGE)
    return (f"b{name} {name}_s 0 v={vdd}*(1+tanh({gain:.5g}*sin({2 * math.pi / period:.6e}*(time-{first:.5e}))))/2\n"
            f"r{name} {name}_s {name}_in 50\n")


def word_sources(prefix, stream, vdd):
    """Eight serializer inputs: word k carries stream[8k:8k+8], bit 0 first on the wire."""
    lines = []
    for bit in range(WORD_BITS):
        values = stream[bit::WORD_BITS]

        # change words 150 ps after each clk250 rising edge, as the logic's register would
        start, changes = levels(T_START + WORD_DELAY, values, BENCH_EDGE, step=4e-9)
        lines.append(driven(f"{prefix}{bit}", f"{prefix}{bit}", vdd, start, changes, BENCH_EDGE))
    return "".join(lines)


def word_spans(values):
    """Spans of the clk250 words in which values is 1, on the times of word_sources' changes."""
    spans, begin = [], None
    for word, value in enumerate(list(values) + [0]):
        at = T_START + WORD_DELAY + word * 4e-9
        if value and begin is None:
            begin = at
        elif not value and begin is not None:
            spans.append((begin, at if word < len(values) else math.inf))
            begin = None
    return spans


def code_nodes(value, width):
    return " ".join("vdd_code" if bit else "0" for bit in bits_msb(value, width))


def dram_pin(node, name, t0, pattern, drive_spans, term_spans):
    """One DRAM-side pin of the bench model: 40 ohm driver in the drive spans, 60 ohm termination in the others."""
    return (bench_source(f"{name}_data", f"{name}_data", "{vddq}", *levels(t0, pattern, DRAM_EDGE), DRAM_EDGE)
            + bench_source(f"{name}_drive", f"{name}_drive", 1, *windows(drive_spans), WINDOW_EDGE)
            + bench_source(f"{name}_term", f"{name}_term", 1, *windows(term_spans), WINDOW_EDGE)
            + f"x{name} {node} {name}_data {name}_drive {name}_term vddq_dram 0 dram_pin\n")


def read_data_bits(count, data=None):
    """Complement of the PRBS7, so the read begins with 0 where DQ and the deser4 outputs idle at 1.

    data "prbs" gives the PRBS7 itself, to check the model on both polarities of the same bits.
    """
    data = data or os.environ.get("MULSTRO_READ_DATA", READ_DATA[0])
    if data not in READ_DATA:
        raise ValueError(f"read data {data!r} is not one of {', '.join(READ_DATA)}")
    bits = measure.prbs7(count, seed=READ_SEED)
    return bits if data == "prbs" else [1 - bit for bit in bits]


def strobe_grid(plan):
    """DRAM's DQS from four UI before the read: static low, toggling from the first strobe edge to the read's end."""
    dram_t0 = plan.read_start - 4 * UI
    slots = int(round((plan.stop - dram_t0) / UI)) + 2
    dqs = [1] * slots
    for n in range(slots):
        t = dram_t0 + n * UI + 1e-13
        if t < plan.read_start:
            continue
        if t < plan.first_strobe or t >= plan.read_end + 1e-9:
            dqs[n] = 0
        else:
            dqs[n] = 1 - (n % 2)
    return dram_t0, dqs


def dram_patterns(plan):
    """DRAM grid from four UI before the read: two static and two toggling preamble cycles, data, one postamble cycle."""
    dram_t0, dqs = strobe_grid(plan)
    dq = [1] * len(dqs)
    first_data = int(round((plan.read_data - dram_t0) / UI))
    read_bits = read_data_bits(plan.read_bits)
    dq[first_data:first_data + plan.read_bits] = read_bits
    return dram_t0, dq, dqs, read_bits


def gate_words(codes, word_count):
    gate = [0] * (word_count * WORD_BITS)
    for slot in range(max(codes.gate_on, 0), min(codes.gate_off, len(gate))):
        gate[slot] = 1
    return gate


def levels_of_spice():
    return sorted((ROOT / "spice").glob("*.sp"))


def deck_head(title, header, netlist, channel_file):
    lines = [f"* {title}\n.include {header}\n.include {netlist}\n"]
    lines += [f".include {level}\n" for level in levels_of_spice()]
    lines.append(f".include {channel_file}\n.include {DRAM_MODEL}\n")

    # supplies, each metered on its own
    lines += [f"v{name} {name} 0 {value}\n" for name, value, _ in SUPPLIES]
    lines.append("vdd_code vdd_code 0 {vdd}\nvddq_dram vddq_dram 0 {vddq}\n")
    return lines


def clock_lines(vdd, write_spans):
    """Bench clocks through 50 ohm into the slice's clock buffers, write clocks gated outside writes."""
    lines = [bench_clock(name, period, vdd) for name, period in (("clk250", 4e-9), ("clk500", 2e-9), ("clk1g", 1e-9))]
    lines.append(driven("write", "write_en", vdd, *windows(write_spans), WINDOW_EDGE))
    lines.append("xclocks clk250_in clk500_in clk1g_in write_en clk250 clk500 clk1g wclk250 wclk500 wclk1g vdd_tx 0 tx_clocks\n")
    return lines


def strobe_lines(drive, codes, dram_t0, dqs):
    """DQS pair: DRAM drivers, its own channel copy, and the pull-up legs that terminate it."""
    pu = code_nodes(codes.pu, 7)
    return [f"xtermt dqs_t_pad {pu} vddq_dqs 0 dqs_termination\n",
            f"xtermc dqs_c_pad {pu} vddq_dqs 0 dqs_termination\n",
            "xchdqs dqs_c_pad dqs_t_pad quiet_pad dqs_c_dram dqs_t_dram quiet_dram channel3\n",
            "rquiet_pad quiet_pad vddq_dram 60\nrquiet_dram quiet_dram vddq_dram 60\n",
            dram_pin("dqs_t_dram", "dqst", dram_t0, dqs, drive, []),
            dram_pin("dqs_c_dram", "dqsc", dram_t0, [1 - b for b in dqs], drive, [])]


def deck_tail(plan, saved):
    return (f".options reltol=2e-3 klu {CONVERGENCE}\n"
            ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            f"option numdgt=7\ntran {TRAN_STEP:.3e} {plan.stop:.5e}\nwrdata waves.txt {saved}\nrusage all\n.endc\n.end\n")


def write_bits(count):
    """The write path's PRBS7: x^7 + x^6 + 1 from the all-ones seed, the seed's own seven bits first."""
    return [1] * 7 + measure.prbs7(count - 7, seed=WRITE_SEED)


def logic_write(folder):
    """One PRBS7 write burst of the logic in Icarus.

    The answer maps each clk250 edge, numbered from the clk125 edge that samples the first
    dfi_wrdata_en, to the byte on tx_data_o[0] and the levels of drive_en_o and odt_en_o.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "write.vvp"
    try:
        logic_run.run(["iverilog", "-g2012", "-o", binary, "-s", "tb_write", WRITE_TESTBENCH, *logic_run.sources()],
                      folder, LOGIC_TIMEOUT)
        lines = logic_run.run(["vvp", "-n", binary], folder, LOGIC_TIMEOUT)
    except (logic_run.ToolError, OSError, subprocess.TimeoutExpired) as error:
        raise spice.SimulationError(f"the logic's write burst did not run: {error}") from None
    return write_edges(lines)


def write_edges(lines):
    """clk250 edge number to (tx byte, drive_en, odt_en) from the write testbench's edge lines."""
    edges = {}
    for line in lines:
        if not line.startswith("edge "):
            continue
        found = re.fullmatch(r"edge (-?\d+) tx (\d+) drive ([01]) odt ([01])", line.strip())
        if not found or not 0 <= int(found[2]) < 256:
            raise spice.SimulationError(f"the logic's write burst printed an unparsed line: {line!r}")
        if int(found[1]) in edges:
            raise spice.SimulationError(f"the logic's write burst printed edge {found[1]} twice")
        edges[int(found[1])] = (int(found[2]), int(found[3]), int(found[4]))
    if not edges or sorted(edges) != list(range(min(edges), max(edges) + 1)):
        raise spice.SimulationError("the logic's write burst printed no run of clk250 edges")
    return edges


def write_deck(header, netlist, channel_file, codes, plan, vdd, receiver_load, logic):
    """Write burst: the logic's bytes and driver enables into the serializer and driver, the DRAM terminating.

    logic is logic_write's answer. Its first burst byte, loaded at edge 1, lands on the plan's first word.
    """
    word_count = int((plan.stop - T_START) / 4e-9) + 2
    first = 1 - plan.write_first_word
    missing = [first + word for word in range(word_count) if first + word not in logic]
    if missing:
        raise spice.SimulationError(f"the logic's write burst does not cover clk250 edges {missing[0]} to {missing[-1]}")
    tx, drive, odt = zip(*(logic[first + word] for word in range(word_count)))
    stream = [(byte >> bit) & 1 for byte in tx for bit in range(WORD_BITS)]

    # Switch the write clocks while clk250, clk500 and clk1g are all low, as the logic's enable
    # flop does, since an enable that moves on a clock edge races the clock gate.
    write_clocks = [(T_START + 4e-9 - CLOCKS_LOW, plan.write_end + 4e-9 - CLOCKS_LOW)]

    lines = deck_head("Mulstro transistor lane, write", header, netlist, channel_file)
    lines += clock_lines(vdd, write_clocks)

    # the logic's words and driver enables through 50 ohm
    lines.append(word_sources("d", stream, vdd))
    for name, values in (("drive", drive), ("odt", odt)):
        start, changes = levels(T_START + WORD_DELAY, list(values), BENCH_EDGE, step=4e-9)
        lines.append(driven(name, f"{name}_en", vdd, start, changes, BENCH_EDGE))

    # write serializer on gated clocks, DQ driver
    pu, pd = code_nodes(codes.pu, 7), code_nodes(codes.pd, 7)
    lines.append("xser d0 d1 d2 d3 d4 d5 d6 d7 wclk250 wclk500 wclk1g ser_q vdd_tx 0 serializer\n")
    lines.append(f"xdrv dq_pad ser_q drive_en odt_en {pu} {pd} vdd_code vddq_dq 0 driver\n")

    # The receiver is idle in a write, with its gate closed, so only its load on the pad takes part:
    # the pad-to-slicer wire and both slicers' inputs, measured at this corner.
    lines.append(f"xrxload dq_pad 0 cparasitic C={receiver_load:.4e}\n")

    # DQ between its neighbours, the DRAM terminating, and the neighbours driven from the controller
    # under the byte's own enables: 40 ohm while drive_en_o is set, 60 ohm while odt_en_o alone is
    dram_t0 = T_START
    drive_spans = word_spans(drive)
    term_spans = word_spans([o and not d for o, d in zip(odt, drive)])
    lines.append("xchdq nb1_pad dq_pad nb2_pad nb1_dram dq_dram nb2_dram channel3\n")
    lines.append(dram_pin("dq_dram", "dq", dram_t0, [1], [], [(0.0, math.inf)]))
    for index, seed in enumerate(NEIGHBOUR_SEEDS, 1):
        near = measure.prbs7(word_count * WORD_BITS, seed=seed ^ 0x11)
        lines.append(dram_pin(f"nb{index}_dram", f"nb{index}d", dram_t0, [1], [], [(0.0, math.inf)]))
        lines.append(dram_pin(f"nb{index}_pad", f"nb{index}c", T_START + 7 * UI, near, drive_spans, term_spans))

    lines.append(deck_tail(plan, "v(dq_pad) v(dq_dram) v(ser_q) v(clk1g) v(clk250) v(drive_en) v(odt_en)"))
    return Deck("".join(lines), plan, write_bits(plan.write_words * WORD_BITS), [])


def read_deck(header, netlist, channel_file, codes, plan, vdd, shift=0.0):
    """Read burst: the DRAM drives DQ and DQS, the slice terminates, gates the strobe and samples.

    shift delays the byte's data (DQ and both neighbours) against DQS at the DRAM.
    """
    word_count = int((plan.stop - T_START) / 4e-9) + 2
    dram_t0, dq, dqs, read_bits = dram_patterns(plan)
    dram_drive = [(plan.read_start - DRAM_DRIVE_LEAD, plan.read_end + 1e-9)]

    lines = deck_head("Mulstro transistor lane, read", header, netlist, channel_file)
    lines += clock_lines(vdd, [])

    # idle write words and no drive enable, gate words on the trained slots
    lines.append(word_sources("d", [1] * (word_count * WORD_BITS), vdd))
    lines.append(word_sources("g", gate_words(codes, word_count), vdd))
    lines.append(driven("drive", "drive_en", vdd, *windows([]), WINDOW_EDGE))

    # write serializer on its gated clocks, gate serializer on free-running ones, DQ driver as termination
    pu, pd = code_nodes(codes.pu, 7), code_nodes(codes.pd, 7)
    lines.append("xser d0 d1 d2 d3 d4 d5 d6 d7 wclk250 wclk500 wclk1g ser_q vdd_tx 0 serializer\n")
    lines.append("xgser g0 g1 g2 g3 g4 g5 g6 g7 clk250 clk500 clk1g gate_en vdd_gate 0 serializer\n")
    lines.append(f"xdrv dq_pad ser_q drive_en vdd_code {pu} {pd} vdd_code vddq_dq 0 driver\n")

    # receiver
    va, vb, line = code_nodes(codes.vref_a, 6), code_nodes(codes.vref_b, 6), code_nodes(codes.delay, 8)
    lines.append(f"xrcv dq_pad dqs_t_pad dqs_c_pad gate_en {va} {vb} {line} e3 e2 e1 e0 o3 o2 o1 o0 strobe4 "
                 "vdd_dqs vdd_rx vddq_ref 0 receiver\n")

    # DQ between its neighbours, the DRAM model, and the neighbours, driven from the DRAM
    lines.append("xchdq nb1_pad dq_pad nb2_pad nb1_dram dq_dram nb2_dram channel3\n")
    lines.append(dram_pin("dq_dram", "dq", dram_t0 + shift, dq, dram_drive, []))
    for index, seed in enumerate(NEIGHBOUR_SEEDS, 1):
        far = measure.prbs7(len(dq), seed=seed)
        lines.append(dram_pin(f"nb{index}_dram", f"nb{index}d", dram_t0 + shift, far, dram_drive, []))
        lines.append(dram_pin(f"nb{index}_pad", f"nb{index}c", T_START, [1], [], [(0.0, math.inf)]))
    lines += strobe_lines([(plan.read_start, plan.read_end + 2e-9)], codes, dram_t0, dqs)

    currents = " ".join(f"i(v{name})" for name, _, _ in SUPPLIES)
    saved = ("v(dq_pad) v(dqs_t_pad) v(dqs_c_pad) v(gate_en) v(strobe4) v(clk1g) v(clk250) "
             f"v(xrcv.vrefa) v(xrcv.vrefb) v(e0) v(e1) v(e2) v(e3) v(o0) v(o1) v(o2) v(o3) {currents}")
    lines.append(deck_tail(plan, saved))
    return Deck("".join(lines), plan, [], read_bits)


def neighbour_lead(plan):
    """Bits that the neighbours' DRAM drivers send before the DQ's first read bit."""
    dram_t0 = plan.read_start - 4 * UI
    first_data = int(round((plan.read_data - dram_t0) / UI))
    return first_data - int(math.ceil((plan.read_start - DRAM_DRIVE_LEAD - dram_t0) / UI - 1e-6))


def neighbour_read_bits(plan, lead=0):
    """The two neighbours' DRAM bits on the grid of the DQ's read bits, from lead bits before the first."""
    dram_t0, dq, _, _ = dram_patterns(plan)
    first_data = int(round((plan.read_data - dram_t0) / UI))
    return [measure.prbs7(len(dq), seed=seed)[first_data - lead:first_data + plan.read_bits] for seed in NEIGHBOUR_SEEDS]


def probe_deck(header, netlist, channel_file, codes, plan, vdd):
    """Strobe path alone at one delay code, loaded by a slicer and a deser4 on each phase."""
    word_count = int((plan.stop - T_START) / 4e-9) + 2
    dram_t0, _, dqs, read_bits = dram_patterns(plan)
    lines = deck_head("Mulstro strobe path probe", header, netlist, channel_file)
    lines += clock_lines(vdd, [])
    lines.append(word_sources("g", gate_words(codes, word_count), vdd))
    lines.append("xgser g0 g1 g2 g3 g4 g5 g6 g7 clk250 clk500 clk1g gate_en vdd_gate 0 serializer\n")
    lines += strobe_lines([(plan.read_start, plan.read_end + 2e-9)], codes, dram_t0, dqs)
    line = code_nodes(codes.delay, 8)
    lines.append(f"xpath dqs_t_pad dqs_c_pad gate_en {line} strobe strobe_b div500 div250 vdd_dqs vdd_rx 0 strobe_path\n")

    # the receiver's loads on each phase
    lines.append("vref ref 0 {0.75 * vddq}\n")
    lines.append("xeven ref 0 strobe even_q even_qb vdd_rx 0 slicer\nxodd ref 0 strobe_b odd_q odd_qb vdd_rx 0 slicer\n")
    lines.append("xdeseven even_q strobe_b div500 div250 e3 e2 e1 e0 vdd_rx 0 deser4\n")
    lines.append("xdesodd odd_q strobe div500 div250 o3 o2 o1 o0 vdd_rx 0 deser4\n")
    lines.append("xwst strobe 0 cparasitic C=12f\nxwsb strobe_b 0 cparasitic C=12f\n")
    lines.append("xdqbe even_qb 0 cparasitic C=12f\nxdqbo odd_qb 0 cparasitic C=12f\n")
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


def channel_file_in(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "channel3.sp"
    path.write_text(channel.spice_subckt("channel3"))
    return path


def run_deck(deck, folder):
    spice.run(deck.text, folder, timeout=LANE_TIMEOUT)
    return read_waves(Path(folder) / "waves.txt")


def run_lane(header, netlist, folder, codes, vdd, receiver_load):
    """Write and read decks side by side, each in its own folder, the write on the logic's own burst."""
    folder = Path(folder)
    logic = logic_write(folder / "write" / "logic")
    write = write_deck(header, netlist, channel_file_in(folder / "write"), codes, write_plan(), vdd, receiver_load,
                       logic)
    read = read_deck(header, netlist, channel_file_in(folder / "read"), codes, read_plan(), vdd)
    with ThreadPoolExecutor(max_workers=2) as pool:
        waves = list(pool.map(run_deck, (write, read), (folder / "write", folder / "read")))
    return write, waves[0], read, waves[1]


def burst_eye(t, v, threshold, sent, first_guess, label):
    """Eye of one burst, every sample classed by the bit that was sent at the shift the comparison found."""
    start, stop = first_guess - 4 * UI, first_guess + (len(sent) + 4) * UI
    span = (t >= start) & (t <= stop)
    boundary = recovery.bit_phase(t[span], v[span], threshold, UI)
    first = boundary + UI * np.ceil((start - boundary) / UI)
    centres = first + UI / 2 + UI * np.arange(int((stop - first) / UI) - 1)
    found = measure.compare_bits(sent, measure.sample(t, v, centres, threshold), max_shift=8)
    t0 = first + found["shift"] * UI
    window = (t >= t0) & (t <= t0 + len(sent) * UI)
    times = np.unique(np.concatenate(([t0], t[window], [t0 + len(sent) * UI])))
    opening = measure.eye(times, np.interp(times, t, v), UI, t0, threshold=threshold, bits=sent)
    report(f"{label} eye", height_mv=1e3 * opening["height_v"], width_ui=opening["width_ui"], shift=found["shift"])
    return opening, t0


def write_figures(deck, waves, vddq):
    """The DRAM samples at the centre of the eye it sees, against its own reference at 0.7 VDDQ."""
    plan, t = deck.plan, waves["time"]
    threshold = DRAM_VREF * vddq
    guess = plan.write_start + SERIALIZER_SLOTS * UI + channel.delay_s()
    opening, t0 = burst_eye(t, waves["v(dq_dram)"], threshold, deck.sent_write, guess, "write")
    times = t0 + opening["centre_s"] + UI * np.arange(len(deck.sent_write))
    got = measure.sample(t, waves["v(dq_dram)"], times, threshold)
    written = measure.compare_bits(deck.sent_write, got, max_shift=0)
    wrong = [str(n) for n, (sent, taken) in enumerate(zip(deck.sent_write, got)) if sent != taken]
    report("write bits", compared=written["bits"], errors=written["errors"], wrong=" ".join(wrong) or "none")
    return {"write_bits": written["bits"], "write_errors": written["errors"],
            "write_eye_height_mv": 1e3 * opening["height_v"], "write_eye_width_ui": opening["width_ui"]}


def read_figures(deck, waves, vdd):
    """Bits as the logic recovers them, and the eye at the slicer input against the trained tap."""
    plan, t = deck.plan, waves["time"]
    burst = (t > plan.read_data) & (t < plan.read_end + TAIL)
    received = recovery.recover(waves, vdd, plan.read_data, plan.read_end + TAIL)
    read = recovery.compare(deck.sent_read, received)
    threshold = float(np.mean(waves["v(xrcv.vrefa)"][burst]))
    guess = plan.read_data + channel.delay_s()
    opening, _ = burst_eye(t, waves["v(dq_pad)"], threshold, deck.sent_read, guess, "read")
    return {"read_bits": read["bits"], "read_errors": read["errors"],
            "read_eye_height_mv": 1e3 * opening["height_v"], "read_eye_width_ui": opening["width_ui"]}


def energy_figures(deck, waves, vdd, vddq):
    """Read energy from each supply over the burst at the pads: DQ path, plus one eighth of the DQS pair."""
    plan, t = deck.plan, waves["time"]
    flight = channel.delay_s()
    start, stop = plan.read_data + flight, plan.read_end + flight
    result, parts = {}, {"dq": 0.0, "dqs": 0.0}
    for name, value, part in SUPPLIES:
        volts = vddq if value == "{vddq}" else vdd
        energy = 1e12 * measure.energy_per_bit(t, [-waves[f"i(v{name})"]], [volts], start, stop, plan.read_bits)
        result[f"read_energy_{name}_pj_per_bit"] = energy
        parts[part] += energy
    result["read_energy_pj_per_bit"] = parts["dq"] + parts["dqs"] / DQS_SHARE
    result["read_energy_lane_pj_per_bit"] = parts["dq"] + parts["dqs"]
    return result


def figures(write, write_waves, read, read_waves, vdd, vddq):
    result = write_figures(write, write_waves, vddq)
    result.update(read_figures(read, read_waves, vdd))

    # rate from the slice's 1 GHz clock: two bits a cycle
    edges = crossings(write_waves["time"], write_waves["v(clk1g)"], vdd / 2)
    result["rate_gbps"] = round(2.0 / float(np.mean(np.diff(edges))) / 1e9, 3)
    result.update(energy_figures(read, read_waves, vdd, vddq))
    return result


def write_plan():
    """Write burst from the second clk250 word, with the driver's tail and the flight to the DRAM."""
    plan = Plan(write_words=WRITE_WORDS, read_bits=0, read_start=0.0, stop=0.0)
    plan.stop = plan.write_end + WRITE_TAIL
    return plan


def read_plan():
    """Read burst with its preamble on the DRAM's own phase, once the gate serializer runs."""
    plan = Plan(write_words=0, read_bits=READ_BITS, read_start=T_START + DRAM_PHASE + READ_LEAD_UI * UI, stop=0.0)
    plan.stop = plan.read_end + TAIL
    return plan


def front_end(header, netlist, folder, pu_code, vdd):
    """Short read through the strobe path at delay code 0: delays and gate timing."""
    folder = Path(folder)
    channel_file = channel_file_in(folder)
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
    first_rise = plan.first_strobe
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
    channel_file = channel_file_in(folder)
    pu = code_nodes(pu_code, 7)
    deck = (f"* Mulstro read levels\n.include {header}\n.include {netlist}\n.include {ROOT / 'spice/driver.sp'}\n"
            f".include {channel_file}\nvdd_code vdd_code 0 {{vdd}}\nvddq vddq 0 {{vddq}}\n"
            f"xterm pad {pu} vddq 0 dqs_termination\n"
            "xch 0 pad 0 far_a far far_b channel3\nrdram far 0 40\nrfa far_a 0 1\nrfb far_b 0 1\n"
            ".control\nset num_threads=1\nop\nprint v(pad) v(vddq)\n.endc\n.end\n")
    log = spice.run(deck, folder, timeout=PROBE_TIMEOUT)
    low = re.search(r"(?im)^v\(pad\)\s*=\s*(\S+)", log)
    high = re.search(r"(?im)^v\(vddq\)\s*=\s*(\S+)", log)
    if not low or not high:
        raise spice.SimulationError("read levels: the operating point printed no pad voltage")
    return float(low[1]), float(high[1])


def choose_codes(header, netlist, folder, vdd, plan):
    """ZQ, reference and strobe timing from short block runs, for review runs at a code of their own."""
    folder = Path(folder)
    text = header.read_text()
    netlists = [netlist] + levels_of_spice()
    codes = Codes()

    # ZQ: the logic's search on the comparator and replica legs of this corner
    calibration = zq.calibrate(header, netlist, folder / "zq")
    if calibration["zq_error"]:
        raise spice.SimulationError("ZQ calibration set its error flag")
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
    return codes


# block runs of the lane beyond the model's

def receiver_load(header, netlist, folder):
    """Capacitance at DQ of the idle receiver: the pad-to-slicer wire and both slicers' inputs.

    With the gate closed one phase rests low and one high, so one slicer is held in reset and
    the other evaluating, as in the model's pulse runs.
    """
    deck = (f"* Mulstro receiver input load\n.include {header}\n.include {netlist}\n"
            "vdd vdd 0 {vdd}\nvin dq 0 dc {0.75 * vddq} ac 1\nvref ref 0 {0.75 * vddq}\n"
            "vlow low 0 0\nvhigh high 0 {vdd}\n"
            "xeven dq ref low even_q even_qb vdd 0 slicer\nxodd dq ref high odd_q odd_qb vdd 0 slicer\n"
            ".control\nset num_threads=1\nac lin 1 1e8 1e8\n"
            "let slicers = -imag(i(vin)) / (2 * pi * 1e8)\nprint slicers\n.endc\n.end\n")
    found = spice.measures(spice.run(deck, folder, timeout=PROBE_TIMEOUT))
    if "slicers" not in found or not 1e-15 < found["slicers"] < 100e-15:
        raise spice.SimulationError("receiver load: the AC run printed no slicer input capacitance")
    return RECEIVER_WIRE + found["slicers"]


GATE_PROBE_SLOT = 8
GATE_LEADS = [10e-12 * n for n in range(4, 26)]
GATE_STROBE_AT = 3e-9


def gate_deck(vdd):
    """Gate serializer latency into the gate's real loads, and copies of the gate for its setup time.

    Each copy's enable rises its own lead before the first of three strobe pulses, and its output
    drives the byte's distribution buffer, as in the strobe path.
    """
    probe = Codes(gate_on=GATE_PROBE_SLOT, gate_off=GATE_PROBE_SLOT + 8)
    lines = clock_lines(vdd, [])
    lines.append(word_sources("g", gate_words(probe, 3), vdd))
    lines.append("xgser g0 g1 g2 g3 g4 g5 g6 g7 clk250 clk500 clk1g gate_en vdd_gate 0 serializer\n")
    lines.append("xgload 0 gate_en gate_idle vdd_dqs 0 dqs_gate\n"
                 "xlload gate_en line_idle vdd_dqs 0 strobe_distribution\n")

    # three strobe pulses after a static low, as in the read preamble
    half = 0.5e-9
    points = [(0.0, 0)]
    for pulse in range(3):
        rise = GATE_STROBE_AT + pulse * 2 * half
        points += [(rise - BENCH_EDGE / 2, 0), (rise + BENCH_EDGE / 2, vdd),
                   (rise + half - BENCH_EDGE / 2, vdd), (rise + half + BENCH_EDGE / 2, 0)]
    lines.append(f"vstrobe strobe_s 0 {pwl(points)}\nrstrobe strobe_s strobe 50\n")
    for n, lead in enumerate(GATE_LEADS):
        at = GATE_STROBE_AT - lead
        enable = pwl([(0.0, 0), (at - BENCH_EDGE / 2, 0), (at + BENCH_EDGE / 2, vdd)])
        lines.append(f"ven{n} en{n}_s 0 {enable}\nren{n} en{n}_s en{n} 50\n"
                     f"xgate{n} strobe en{n} gated{n} vdd_dqs 0 dqs_gate\n"
                     f"xline{n} gated{n} line{n} vdd_dqs 0 strobe_distribution\n")
    return lines


def gate_timing(header, netlist, folder, vdd):
    """Gate serializer latency from a slot to the enable at the gate, and the gate's setup time.

    The setup time is the least lead of the enable over the strobe's rising edge, on a 10 ps grid,
    from which on every copy passes a whole first pulse, at least 90% as wide as its third.
    """
    stop = T_START + GATE_PROBE_SLOT * UI + 2.5e-9
    plan = Plan(write_words=0, read_bits=0, read_start=0.0, stop=stop)
    lines = deck_head("Mulstro gate serializer latency and gate setup", header, netlist, channel_file_in(folder))
    lines += gate_deck(vdd)
    saved = "v(gate_en) v(strobe) " + " ".join(f"v(gated{n})" for n in range(len(GATE_LEADS)))
    lines.append(deck_tail(plan, saved))
    spice.run("".join(lines), folder, timeout=PROBE_TIMEOUT)
    waves = read_waves(Path(folder) / "waves.txt")
    t = waves["time"]

    # latency from the slot to the enable's rise
    enable = crossings(t, waves["v(gate_en)"], vdd / 2)
    if len(enable) != 1:
        raise spice.SimulationError(f"gate serializer: the enable rose {len(enable)} times for one window")
    latency = float(enable[0] - (T_START + GATE_PROBE_SLOT * UI))

    # whole first pulses by lead
    strobe_rises = crossings(t, waves["v(strobe)"], vdd / 2)
    if len(strobe_rises) != 3:
        raise spice.SimulationError(f"gate setup: the strobe rose {len(strobe_rises)} times, not 3")
    passed = []
    for n in range(len(GATE_LEADS)):
        wave = waves[f"v(gated{n})"]
        rises, falls = crossings(t, wave, vdd / 2), crossings(t, wave, vdd / 2, rising=False)
        last_rise = rises[rises > strobe_rises[2] - 0.2e-9]
        last_fall = falls[falls > strobe_rises[2]]
        if len(last_rise) != 1 or len(last_fall) != 1:
            raise spice.SimulationError(f"gate setup: copy {n} did not pass its third pulse")
        width = last_fall[0] - last_rise[0]
        first_rise = rises[(rises > strobe_rises[0] - 0.2e-9) & (rises < strobe_rises[1] - 0.2e-9)]
        first_fall = falls[(falls > strobe_rises[0]) & (falls < strobe_rises[1])]
        whole = len(first_rise) == 1 and len(first_fall) == 1 and first_fall[0] - first_rise[0] >= 0.9 * width
        passed.append(whole)
    if not passed[-1]:
        raise spice.SimulationError(f"gate setup: no whole first pulse with a lead of {GATE_LEADS[-1] * 1e12:.0f} ps")
    least = len(passed) - 1
    while least > 0 and passed[least - 1]:
        least -= 1
    return latency, GATE_LEADS[least]


def logic_gate(folder, latency, setup, edge_at):
    """The logic's gate training in Icarus, on the lane's strobe timing.

    The logic bench's testbench and DRAM stand-in run with the gate serializer's latency, the
    gate's setup time and the phase of the first strobe edge at the gate that the block runs give.
    The answer is the trained gate delay and where the gate then opens before that edge.
    """
    from cocotb_tools.runner import get_runner

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    edge_ps = round((edge_at - T_START) * 1e12) % round(UI * 1e12)
    timing = folder / "timing.json"
    timing.write_text(json.dumps({"read_latency_ps": 24000 + edge_ps, "setup_ps": round(setup * 1e12)}))
    results = folder / "gate.json"
    if results.exists():
        results.unlink()
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "benches" / "logic" / "tb_logic.sv", *logic_run.sources()], hdl_toplevel="tb_logic",
                 build_dir=folder / "sim", timescale=("1ps", "1ps"), always=True, build_args=["-g2012"],
                 parameters={"GateLatencyPs": round(latency * 1e12)}, log_file=folder / "build.log")
    # The search counts strobe/4 edges only and reads no DQ bit, so the logic bench's stand-in
    # receivers carry the probes' bits, which saves the model's set-up of eight receivers.
    env = {"MULSTRO_GATE_TIMING": str(timing), "MULSTRO_GATE_RESULTS": str(results), "COCOTB_RANDOM_SEED": "1",
           "MULSTRO_LOGIC_STANDIN": "1",
           "PYTHONPATH": os.pathsep.join([str(ROOT), str(ROOT / "benches" / "logic"), str(HERE)])}
    runner.test(hdl_toplevel="tb_logic", test_module="gate_training", test_dir=HERE, build_dir=folder / "sim",
                extra_env=env, log_file=folder / "gate.log", results_xml=str(folder / "results.xml"))
    if not results.exists():
        raise spice.SimulationError(f"the logic's gate training wrote no result; see {folder / 'gate.log'}")
    found = json.loads(results.read_text())
    if found.get("error"):
        raise spice.SimulationError(f"the logic's gate training: {found['error']}")
    return found


def gate_codes(plan, edge_at, latency, found, words):
    """Gate slots of a read of the given 16-bit words, from the logic's trained gate.

    The gate opens where the logic's training left it before the first strobe edge at the gate,
    and stays open for the read control's window of 23 UI and 16 UI a further word.
    """
    open_at = edge_at + found["opens_ps"] * 1e-12
    slot = (open_at - latency - T_START) / UI
    if abs(slot - round(slot)) > 0.02:
        raise spice.SimulationError(f"the trained gate lies {slot:.3f} slots from the lane's first slot, "
                                    "not on the slot grid")
    on = int(round(slot))
    return on, on + READ_WINDOW_UI + 16 * (words - 1)


def reference_codes(receiver, sampling_code, folder):
    """Taps from the logic's reference search in Icarus, each slicer on the model's read at its own phase.

    The thresholds are the taps of this corner plus the slicer's offset from its block run, the
    same after a 0 and after a 1, and the read is one PRBS7 period after one period of settling.
    """
    parameters = receiver.parameters
    bits = measure.prbs7(2 * vref.PERIOD, seed=READ_SEED)
    neighbours = receiver.neighbour_bits(len(bits))
    t0, ui = receiver.data_start(0.0), parameters["ui_s"]
    found = []
    for slicer, (name, when) in enumerate(zip("ab", receiver.sampling_times(sampling_code))):
        phase = (when - t0) % ui
        levels = receiver.response.voltage(t0 + phase + ui * np.arange(len(bits)), bits, t0, neighbours)
        table = [float(tap + receiver.offsets[slicer]) for tap in parameters["vref_v"]]
        result = vref.search(Path(folder) / name, levels[vref.PERIOD:], bits[vref.PERIOD:],
                             {"a": (table, table), "b": (table, table)})
        found.append(result[name]["code"])
    report("reference search", phase_code=sampling_code, code_a=found[0], code_b=found[1])
    return found


def model_codes(corner, header, netlist, folder, vdd):
    """Block runs, then the training on the model from the logic's reset code."""
    folder = Path(folder)
    path = strobe.measure(header, netlist, folder / "strobe", vdd, 0)
    values = parameters.generate(corner, header, netlist, folder, log=lambda text: print(text, file=sys.stderr, flush=True), path=path)
    parameters.save(values, folder / "parameters.json")
    trained = model_figures.train(values, start=0,
                                  references=lambda receiver, code: reference_codes(receiver, code, folder / "search"))
    codes = Codes(pu=trained["pu"], pd=trained["pd"], vref_a=trained["vref_a"], vref_b=trained["vref_b"],
                  delay=trained["delay"])
    report("training on the model", delay=codes.delay, vref_a=codes.vref_a, vref_b=codes.vref_b,
           kept_low=trained["kept"][0], kept_high=trained["kept"][1], settle_ui=trained["settle_ui"])
    source_to_rx = values["pad_delay_s"] - values["dq_minus_dqs_s"] + path["pad_to_rx_s"]
    codes.notes = {"source_to_rx_s": source_to_rx, "trained": trained}
    return values, codes


def model_eye_figures(values, codes, read, lane):
    """The model's eye at the slicer input for the lane's read bits and neighbours, against the same tap."""
    threshold = float(values["vref_v"][codes.vref_a])
    bits = list(read.sent_read)
    lead = neighbour_lead(read.plan)
    opening = model_figures.model_eye(values, bits, threshold=threshold,
                                      neighbours=neighbour_read_bits(read.plan, lead), lead=lead)
    height, width = 1e3 * opening["height_v"], opening["width_ui"]
    return {"model_eye_height_mv": height, "model_eye_width_ui": width,
            "eye_height_error_pct": 100 * abs(height - lane["read_eye_height_mv"]) / lane["read_eye_height_mv"],
            "eye_width_error_pct": 100 * abs(width - lane["read_eye_width_ui"]) / lane["read_eye_width_ui"]}


def report(step, **values):
    print(f"{step}: " + ", ".join(f"{name} {value:.4g}" if isinstance(value, float) else f"{name} {value}"
                                  for name, value in values.items()), file=sys.stderr, flush=True)


def setting(name, fallback):
    return os.environ.get(f"SIGNOFF_{name.upper()}", fallback)


def corners():
    text = (ROOT / "signoff" / "mulstro.limits.toml").read_text()
    return {corner["name"]: corner for corner in tomllib.loads(text)["corner"]}


def hand_netlist(folder):
    """Every wrapped leaf netlist in one file, for runs outside signoff."""
    path = folder / "cells.spice"
    path.write_text("".join(part.read_text() for part in sorted((ROOT / "build" / "wrapped").glob("*.spice"))))
    return path


def cpu_seconds():
    now = os.times()
    return now.user + now.system + now.children_user + now.children_system


def main():
    parser = argparse.ArgumentParser(description="Mulstro transistor lane at one corner")
    parser.add_argument("--corner", default=setting("corner", "tt"))
    parser.add_argument("--dir", default=setting("dir", None), help="run folder, build/lane/CORNER by default")
    parser.add_argument("--read-data", choices=READ_DATA, default=os.environ.get("MULSTRO_READ_DATA", READ_DATA[0]),
                        help="read the complement of the PRBS7 or the PRBS7 itself (MULSTRO_READ_DATA, complement by default)")
    channel.add_options(parser)
    args = parser.parse_args()
    os.environ["MULSTRO_READ_DATA"] = args.read_data
    report("read data", data=args.read_data)
    channel.configure(args.trace_mm, args.package_nh)
    report("channel", trace_mm=channel.TRACE_MM, package_nh=channel.PACKAGE_NH, loss_db=channel.loss_db(1e9),
           delay_ns=channel.delay_s() * 1e9)
    corner = corners()[args.corner]
    vdd = float(setting("vdd", corner["vdd"]))
    vddq = float(setting("vddq", corner["params"]["vddq"]))
    folder = Path(args.dir or ROOT / "build" / "lane" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # corner header and leaf cells: signoff's, or the build's when run by hand
    header = Path(setting("header", ROOT / "build" / "corner" / f"{args.corner}.spice"))
    netlist = Path(os.environ["SIGNOFF_NETLIST"]) if "SIGNOFF_NETLIST" in os.environ else hand_netlist(folder)

    try:
        # codes from the training on the model, gate slots from the logic's gate training
        values, codes = model_codes(args.corner, header, netlist, folder / "blocks", vdd)
        latency, setup = gate_timing(header, netlist, folder / "blocks" / "gate", vdd)
        edge_at = read_plan().first_strobe + codes.notes["source_to_rx_s"]
        found = logic_gate(folder / "blocks" / "gate" / "logic", latency, setup, edge_at)
        codes.gate_on, codes.gate_off = gate_codes(read_plan(), edge_at, latency, found, READ_BITS // 16)
        report("gate", delay_ui=found["gate_delay"], probes=found["probes"], lead_ps=found["opens_ps"],
               on_slot=codes.gate_on, off_slot=codes.gate_off, serializer_ns=latency * 1e9, setup_ps=setup * 1e12,
               source_to_rx_ns=codes.notes["source_to_rx_s"] * 1e9)
        load = receiver_load(header, netlist, folder / "blocks" / "receiver_load")
        report("receiver load", ff=load * 1e15)
        blocks_cpu = cpu_seconds()

        # the transistor lane: write burst and read burst on one wire
        report("lane", write_stop_ns=write_plan().stop * 1e9, read_stop_ns=read_plan().stop * 1e9)
        write, write_waves, read, read_waves = run_lane(header, netlist, folder / "lane", codes, vdd, load)
        result = figures(write, write_waves, read, read_waves, vdd, vddq)
        result.update(model_eye_figures(values, codes, read, result))
    except (spice.SimulationError, parameters.ParameterError, vref.BenchError, ValueError,
            FileNotFoundError) as error:
        print(f"lane failed: {error}", file=sys.stderr)
        return 1

    # figures for signoff, codes and CPU time for the record
    for name, value in {"pu_code": codes.pu, "pd_code": codes.pd, "vref_code_a": codes.vref_a,
                        "vref_code_b": codes.vref_b, "delay_code": codes.delay, "gate_delay_ui": found["gate_delay"],
                        "gate_on_slot": codes.gate_on, "gate_off_slot": codes.gate_off}.items():
        print(f"{name} = {value}")
    result["receiver_load_ff"] = load * 1e15
    result["strobe_delay_ns"] = 1e9 * (values["pad_to_strobe_s"] + values["delay_s"][codes.delay] - values["delay_s"][0])
    result["cpu_s_blocks"] = blocks_cpu
    result["cpu_s"] = cpu_seconds()
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
