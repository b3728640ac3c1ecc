"""Isolated reads at the ends of the delay range"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches.delay import delay  # noqa: E402
from benches.lane import lane, recovery  # noqa: E402
from benches.lane.lane import T_START, UI, WORD_BITS  # noqa: E402
from mulstro import channel, measure, spice  # noqa: E402

BURST_BITS = 16
BURST_GAP = 12e-9
SEEDS = (0x35, 0x4C)

# places in the deser4 word, first decision on the wire first: the odd slicer's decision at a falling
# strobe edge loads half a strobe period before the even slicer's decision at the next rising edge
PLACES = ("o0", "e0", "o1", "e1", "o2", "e2", "o3", "e3")

# load of o0 after strobe4 rises, and the read of each place two strobe periods after its load,
# which leaves 1.5 ns either side for the spread of corners
FIRST_LOAD = 1.3e-9
READ_AFTER_LOAD = 2e-9

# from the last falling edge of the toggling preamble at the pads to the centre of the first bit
FIRST_EDGE_TO_BIT = 0.75e-9

# two static-low and two toggling preamble cycles, in UI
STATIC_SLOTS = round(lane.STATIC_PREAMBLE / UI)
PREAMBLE_SLOTS = STATIC_SLOTS + round(lane.TOGGLING_PREAMBLE / UI)
PREAMBLE = PREAMBLE_SLOTS * UI


def bursts():
    """Read start times of the two bursts, on the DRAM's own phase."""
    first = T_START + lane.DRAM_PHASE + 12 * UI
    second = first + PREAMBLE + BURST_BITS * UI + BURST_GAP
    return [first, second]


def patterns(starts, skew):
    """DRAM DQ and DQS levels from a common grid; DQ lags by whole grid slots plus skew.

    Each burst's data are the complement of a PRBS7, so they begin with 0 where DQ idles at 1.
    """
    t0 = T_START + lane.DRAM_PHASE
    slots = int((starts[-1] + PREAMBLE + BURST_BITS * UI + 6e-9 - t0) / UI)
    dq, dqs, sent = [1] * slots, [1] * slots, []
    for start, seed in zip(starts, SEEDS):
        first = int(round((start - t0) / UI))
        data = first + PREAMBLE_SLOTS
        bits = [1 - bit for bit in measure.prbs7(BURST_BITS, seed=seed)]
        sent.append(bits)
        dq[data:data + BURST_BITS] = bits
        for n in range(first, data + BURST_BITS + 2):
            dqs[n] = 0 if n < first + STATIC_SLOTS else 1 - ((n - first) % 2)
        for n in range(data + BURST_BITS + 2, data + BURST_BITS + 4):
            dqs[n] = 0
    return t0, dq, dqs, sent


def deck(header, netlist, channel_file, codes, skew, timing, vdd):
    starts = bursts()
    t0, dq, dqs, sent = patterns(starts, skew)
    stop = starts[-1] + PREAMBLE + BURST_BITS * UI + 6e-9 + 2 * skew
    word_count = int((stop - T_START) / 4e-9) + 2

    # gate: open mid static preamble, close mid postamble, for each burst
    gate = [0] * (word_count * WORD_BITS)
    for start in starts:
        end = start + PREAMBLE + BURST_BITS * UI
        middle = start + lane.STATIC_PREAMBLE / 2
        on = int(round((middle + timing["source_to_rx_s"] - timing["serializer_latency_s"] - T_START) / UI))
        off = int(round((end + 1e-9 + timing["source_to_rx_s"] - timing["serializer_latency_s"] - T_START) / UI))
        gate[on:off] = [1] * (off - on)

    lines = lane.deck_head("Mulstro isolated reads", header, netlist, channel_file)
    lines += lane.clock_lines(vdd, [])
    lines.append(lane.word_sources("g", gate, vdd))
    lines.append("xgser g0 g1 g2 g3 g4 g5 g6 g7 clk250 clk500 clk1g gate_en vdd_gate 0 serializer\n")
    pu, pd = lane.code_nodes(codes.pu, 7), lane.code_nodes(codes.pd, 7)
    va, vb, line = lane.code_nodes(codes.vref_a, 6), lane.code_nodes(codes.vref_b, 6), lane.code_nodes(codes.delay, 8)
    lines.append(f"xdrv dq_pad 0 0 vdd_code {pu} {pd} vdd_code vddq_dq 0 driver\n")
    lines.append(f"xrcv dq_pad dqs_t_pad dqs_c_pad gate_en {va} {vb} {line} e3 e2 e1 e0 o3 o2 o1 o0 strobe4 "
                 "vdd_dqs vdd_rx vddq_ref 0 receiver\n")

    # DQ lags DQS by the skew, as a longer DQ trace would
    lines.append("xchdq nb1_pad dq_pad nb2_pad nb1_dram dq_dram nb2_dram channel3\n")
    lines.append("rnb1a nb1_pad vddq_dram 60\nrnb2a nb2_pad vddq_dram 60\nrnb1b nb1_dram vddq_dram 60\nrnb2b nb2_dram vddq_dram 60\n")
    drive = [(start - 1e-9, start + PREAMBLE + BURST_BITS * UI + 1e-9 + skew) for start in starts]
    lines.append(lane.dram_pin("dq_dram", "dq", t0 + skew, dq, drive, []))
    spans = [(start, start + PREAMBLE + BURST_BITS * UI + 2e-9) for start in starts]
    lines += lane.strobe_lines(spans, codes, t0, dqs)
    lines.append(lane.deck_tail(lane.Plan(0, 0, 0.0, stop), "v(dq_pad) v(strobe4) v(xrcv.strobe) v(e0) v(e1) v(e2) v(e3) "
                                "v(o0) v(o1) v(o2) v(o3) v(xrcv.even_q) v(xrcv.odd_q) v(xrcv.clk500) "
                                "v(xrcv.clk250) v(xrcv.xstrobe.div_rst) v(xrcv.vrefa)"))
    # give every node 1 Gohm to ground and the first Newton run more iterations, without which the
    # whole deck's operating point fails at tt and code 255
    text = "".join(lines).replace(f"klu {lane.CONVERGENCE}", "klu rshunt=1e9 itl1=400", 1)
    if "rshunt=1e9" not in text:
        raise spice.SimulationError("the lane's deck tail no longer holds the options line that the run extends")
    return text, sent


def recover(waves, vdd):
    """Bits in wire order: each output at its fixed place, read at a fixed time after strobe4 rises."""
    t = waves["time"]
    strobe4 = lane.crossings(t, waves["v(strobe4)"], vdd / 2)
    if not len(strobe4):
        raise spice.SimulationError("strobe4 never rose during the read")
    received = []
    for edge in strobe4:
        # the run may end inside the last word, whose later places are then left out
        times = edge + FIRST_LOAD + READ_AFTER_LOAD + 0.5e-9 * np.arange(len(PLACES))
        places = [(name, time) for name, time in zip(PLACES, times) if time <= t[-1]]
        received += [measure.sample(t, waves[f"v({name})"], [time], vdd / 2)[0] for name, time in places]
        if len(places) < len(PLACES):
            break
    if not received:
        raise spice.SimulationError("the read ended before the first word could be read")
    return received


def main():
    parser = argparse.ArgumentParser(description="two isolated 16-bit reads at delay codes 0 and 255")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--codes", type=int, nargs="+", default=[0, 255])
    parser.add_argument("--dir", help="run folder, build/review/CORNER by default")
    parser.add_argument("--netlist", help="leaf cells in one file, the build's wrapped cells by default")
    parser.add_argument("--header", help="corner header, build/corner/CORNER.spice by default")
    args = parser.parse_args()
    corner = lane.corners()[args.corner]
    vdd = float(corner["vdd"])
    folder = Path(args.dir or ROOT / "build" / "review" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(args.header or ROOT / "build" / "corner" / f"{args.corner}.spice")
    netlist = Path(args.netlist) if args.netlist else lane.hand_netlist(folder)
    netlists = [netlist] + lane.levels_of_spice()

    # codes and strobe timing from the same block runs as the lane
    plan = lane.read_plan()
    codes = lane.choose_codes(header, netlist, folder / "blocks", vdd, plan)
    timing = codes.notes["timing"]
    # one short sweep per code, since a sweep steps through every code between its lowest and highest
    delays = {}
    for code in sorted({0, *args.codes}):
        delays |= delay.sweep(header.read_text(), netlists, folder / f"line{code}", [code])
    channel_file = folder / "channel3.sp"
    channel_file.write_text(channel.spice_subckt("channel3"))

    failures = 0
    for code in args.codes:
        # skew DQ as a longer DQ trace would, so that the preamble's falling edge, delayed by the
        # strobe path, samples the first bit at its centre; a path faster than that (ff at code 0)
        # lets a later edge take the first bit instead
        strobe_delay = timing["pad_to_strobe_s"] + delays[code] - delays[0]
        skew = strobe_delay - FIRST_EDGE_TO_BIT + UI * max(0, math.ceil((FIRST_EDGE_TO_BIT - strobe_delay) / UI))
        codes.delay = code
        print(f"code {code}: strobe {strobe_delay * 1e12:.0f} ps after the pads, DQ skew {skew * 1e12:.0f} ps", flush=True)
        text, sent = deck(header, netlist, channel_file, codes, skew, timing, vdd)
        run = folder / f"code{code}"
        spice.run(text, run, timeout=lane.LANE_TIMEOUT)
        waves = lane.read_waves(run / "waves.txt")
        starts = bursts() + [waves["time"][-1]]
        shifts = set()
        for index, bits in enumerate(sent):
            # each burst alone, since the divider restarts at every burst
            keep = (waves["time"] >= starts[index] - 1e-9) & (waves["time"] < starts[index + 1] - 1e-9)
            received = recover({name: wave[keep] for name, wave in waves.items()}, vdd)
            found = recovery.compare(bits, received)
            whole = found["bits"] == BURST_BITS and found["errors"] == 0
            failures += not whole
            shifts.add(found["shift"])
            print(f"code {code} burst {index + 1}: bits = {found['bits']} errors = {found['errors']} "
                  f"shift = {found['shift']} {'recovered' if whole else 'NOT recovered'}", flush=True)

        # the divider restarts at every burst, so both reads must land at one place in the word
        if len(shifts) != 1:
            failures += 1
            print(f"code {code}: the two reads land at different places in the word ({sorted(shifts)})", flush=True)
    print(f"isolated reads: {failures} bursts not recovered")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
