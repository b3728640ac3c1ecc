"""Isolated reads at the ends of the delay range"""

import argparse
import sys

from . import channel, delay, lane, measure, spice
from .lane import ROOT, T_START, UI, WORD_BITS

BURST_BITS = 16
BURST_GAP = 12e-9
SEEDS = (0x35, 0x4C)


def bursts():
    """Read start times of the two bursts, on the DRAM's own phase."""
    first = T_START + lane.DRAM_PHASE + 12 * UI
    second = first + 2e-9 + BURST_BITS * UI + BURST_GAP
    return [first, second]


def patterns(starts, skew):
    """DRAM DQ and DQS levels from a common grid; DQ lags by whole grid slots plus skew."""
    t0 = T_START + lane.DRAM_PHASE
    slots = int((starts[-1] + 2e-9 + BURST_BITS * UI + 6e-9 - t0) / UI)
    dq, dqs, sent = [1] * slots, [1] * slots, []
    for start, seed in zip(starts, SEEDS):
        first = int(round((start - t0) / UI))
        bits = measure.prbs7(BURST_BITS, seed=seed)
        sent.append(bits)
        dq[first + 4:first + 4 + BURST_BITS] = bits
        for n in range(first, first + 4 + BURST_BITS + 2):
            dqs[n] = 0 if n < first + 2 or n >= first + 4 + BURST_BITS + 2 else 1 - ((n - first) % 2)
        for n in range(first + 4 + BURST_BITS + 2, first + 4 + BURST_BITS + 4):
            dqs[n] = 0
    return t0, dq, dqs, sent


def deck(header, netlist, channel_file, codes, skew, timing, vdd):
    starts = bursts()
    t0, dq, dqs, sent = patterns(starts, skew)
    stop = starts[-1] + 2e-9 + BURST_BITS * UI + 6e-9 + 2 * skew
    word_count = int((stop - T_START) / 4e-9) + 2

    # gate: open mid static preamble, close mid postamble, for each burst
    gate = [0] * (word_count * WORD_BITS)
    for start in starts:
        end = start + 2e-9 + BURST_BITS * UI
        on = int(round((start + timing["source_to_rx_s"] + 0.5e-9 - timing["serializer_latency_s"] - T_START) / UI))
        off = int(round((end + 1e-9 + timing["source_to_rx_s"] - timing["serializer_latency_s"] - T_START) / UI))
        gate[on:off] = [1] * (off - on)

    lines = lane.deck_head("Mulstro isolated reads", header, netlist, channel_file, vdd)
    lines.append(lane.word_sources("g", gate, vdd))
    lines.append("xgser g0 g1 g2 g3 g4 g5 g6 g7 clk250 clk500 clk1g gate_en vdd 0 serializer\n")
    pu, pd = lane.code_nodes(codes.pu, 7), lane.code_nodes(codes.pd, 7)
    va, vb, line = lane.code_nodes(codes.vref_a, 6), lane.code_nodes(codes.vref_b, 6), lane.code_nodes(codes.delay, 8)
    lines.append(f"xdrv dq_pad 0 0 vdd {pu} {pd} vdd vddq 0 driver\n")
    lines.append(f"xrcv dq_pad dqs_t_pad dqs_c_pad gate_en {va} {vb} {line} e3 e2 e1 e0 o3 o2 o1 o0 strobe4 vdd vddq 0 receiver\n")

    # DQ lags DQS by the skew, as a longer DQ trace would
    lines.append("xchdq nb1_pad dq_pad nb2_pad nb1_dram dq_dram nb2_dram channel3\n")
    lines.append("rnb1a nb1_pad vddq_dram 60\nrnb2a nb2_pad vddq_dram 60\nrnb1b nb1_dram vddq_dram 60\nrnb2b nb2_dram vddq_dram 60\n")
    drive = [(start - 1e-9, start + 2e-9 + BURST_BITS * UI + 1e-9 + skew) for start in starts]
    lines.append(lane.pod_end("dq_dram", "dq", t0 + skew, dq, drive, []))
    spans = [(start, start + 2e-9 + BURST_BITS * UI + 2e-9) for start in starts]
    lines += lane.strobe_lines(spans, codes, t0, dqs)
    lines.append(lane.deck_tail(lane.Plan(0, 0, 0.0, stop), "v(dq_pad) v(strobe4) v(xrcv.strobe) v(e0) v(e1) v(e2) v(e3) "
                                "v(o0) v(o1) v(o2) v(o3) v(xrcv.even_q) v(xrcv.odd_q) v(xrcv.clk500) "
                                "v(xrcv.clk250) v(xrcv.xstrobe.div_rst) v(xrcv.vrefa)"))
    return "".join(lines), sent


def main():
    parser = argparse.ArgumentParser(description="two isolated 16-bit reads at delay codes 0 and 255")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--codes", type=int, nargs="+", default=[0, 255])
    args = parser.parse_args()
    corner = lane.corners()[args.corner]
    vdd = float(corner["vdd"])
    folder = (ROOT / "build" / "review" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = ROOT / "build" / "corner" / f"{args.corner}.spice"
    netlist = lane.hand_netlist(folder)
    netlists = [netlist] + [ROOT / level for level in lane.SPICE_LEVELS]

    # codes and strobe timing from the same block runs as the lane
    plan = lane.lane_plan()
    codes = lane.choose_codes(header, netlist, folder / "blocks", vdd, plan, sweep=False)
    timing = codes.notes["timing"]
    delays = delay.sweep(header.read_text(), netlists, folder / "ends", sorted({0, *args.codes}))
    channel_file = folder / "channel3.sp"
    channel_file.write_text(channel.spice_subckt("channel3"))

    failures = 0
    for code in args.codes:
        # skew DQ so that the edge after the static preamble samples the first bit at its centre
        strobe_delay = timing["pad_to_strobe_s"] + delays[code] - delays[0]
        skew = max(0.0, strobe_delay - 0.75e-9)
        codes.delay = code
        print(f"code {code}: strobe {strobe_delay * 1e12:.0f} ps after the pads, DQ skew {skew * 1e12:.0f} ps", flush=True)
        text, sent = deck(header, netlist, channel_file, codes, skew, timing, vdd)
        run = folder / f"code{code}"
        spice.run(text, run, timeout=lane.LANE_TIMEOUT)
        waves = lane.read_waves(run / "waves.txt")
        starts = bursts() + [waves["time"][-1]]
        for index, bits in enumerate(sent):
            # each burst alone, since the divider restarts at every burst
            keep = (waves["time"] >= starts[index] - 1e-9) & (waves["time"] < starts[index + 1] - 1e-9)
            received = lane.deserialised({name: wave[keep] for name, wave in waves.items()}, vdd, infer=True)
            found = measure.compare_bits(bits, received, max_shift=max(1, len(received) - len(bits)))
            whole = found["bits"] == BURST_BITS and found["errors"] == 0
            failures += not whole
            print(f"code {code} burst {index + 1}: bits = {found['bits']} errors = {found['errors']} "
                  f"{'recovered' if whole else 'NOT recovered'}", flush=True)
    print(f"isolated reads: {failures} bursts not recovered")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
