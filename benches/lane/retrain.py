"""Transistor lane retrain"""

import argparse
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from benches.lane import lane  # noqa: E402
from benches.logic import run as logic_run  # noqa: E402
from benches.vref import vref  # noqa: E402
from mulstro import measure, spice  # noqa: E402
from mulstro.model import parameters  # noqa: E402

UI = lane.UI
DRAWN = ("delay_coarse", "delay_fine")
RETRAIN_BITS = 64
RETRAIN_WORDS = RETRAIN_BITS // 16
RETRAIN_TAIL = 5e-9
DRIFT_STEPS = 3

# The aligner's code register and the line's multiplexer are not on transistors, so the code bits
# reach the line this long after the strobe/4 edge that registered them. A step must reach the
# slicers before the third decision of the next word, about 1 ns after that edge.
CODE_DELAY = 200e-12

# An output that changes this close to the strobe/4 edge that takes it makes the capture a guess.
STABLE = 150e-12

# The gate passes the two toggling preamble cycles too, so the burst gives nine rising strobe/4
# edges and its schedule holds at most four steps. Each pass of the loop fixes at least one more.
PASS_LIMIT = 5
TIME_TOLERANCE = 40e-12
EVEN = ("v(e0)", "v(e1)", "v(e2)", "v(e3)")
ODD = ("v(o0)", "v(o1)", "v(o2)", "v(o3)")


class RetrainError(Exception):
    pass


@dataclass
class Aligner:
    """What the RTL aligner left after one burst."""

    preset: int
    codes: list
    result_half: int
    agreed: bool
    end_hit: bool


def netlist(folder):
    """Wrapped leaf cells, with the two drawn cells as Magic extracts them."""
    wrapped = sorted((ROOT / "build" / "wrapped").glob("*.spice"))
    drawn = [ROOT / "build" / "extracted" / f"{cell}.spice" for cell in DRAWN]
    missing = [str(path) for path in drawn if not path.is_file()]
    if missing or not wrapped:
        raise FileNotFoundError(f"no netlist {', '.join(missing) or 'in build/wrapped'}")
    parts = [path for path in wrapped if path.stem not in DRAWN] + drawn
    path = Path(folder) / "cells.spice"
    path.write_text("".join(part.read_text() for part in parts))
    return path


def retrain_plan():
    """Retrain burst on the read's own timing: static and toggling preamble, then 64 UI of 1010."""
    plan = lane.Plan(write_words=0, read_bits=RETRAIN_BITS,
                     read_start=lane.T_START + lane.DRAM_PHASE + lane.READ_LEAD_UI * UI, stop=0.0)
    plan.stop = plan.read_end + RETRAIN_TAIL
    return plan


def retrain_patterns(plan):
    """DRAM grid of a retrain: DQ toggles with DQS, edge-aligned, from the toggling preamble to the burst's end."""
    dram_t0, dqs = lane.strobe_grid(plan)
    dq = [1] * len(dqs)
    for n in range(len(dq)):
        t = dram_t0 + n * UI + 1e-13
        if plan.first_strobe <= t < plan.read_end:
            dq[n] = 1 - (n % 2)
    return dram_t0, dq, dqs


def code_lines(preset, changes, vdd):
    """Line code bits from bench sources through 50 ohm, preset first, then each (time, code) change."""
    lines = []
    for bit in range(7, -1, -1):
        start = preset >> bit & 1
        level, steps = start, []
        for when, code in changes:
            if (code >> bit & 1) != level:
                level = code >> bit & 1
                steps.append((when, level))
        lines.append(lane.driven(f"code{bit}", f"line_c{bit}", vdd, start, steps, lane.BENCH_EDGE))
    return lines


def retrain_deck(header, cells, channel_file, codes, plan, vdd, shift, preset, changes):
    """The lane's read deck for a retrain burst, its line code stepped by the given schedule."""
    word_count = int((plan.stop - lane.T_START) / 4e-9) + 2
    dram_t0, dq, dqs = retrain_patterns(plan)
    dram_drive = [(plan.read_start - lane.DRAM_DRIVE_LEAD, plan.read_end + 1e-9)]

    lines = lane.deck_head("Mulstro transistor lane, retrain burst", header, cells, channel_file)
    lines += lane.clock_lines(vdd, [])

    # idle write words, gate words on the trained slots, line code from the aligner's schedule
    lines.append(lane.word_sources("d", [1] * (word_count * lane.WORD_BITS), vdd))
    lines.append(lane.word_sources("g", lane.gate_words(codes, word_count), vdd))
    lines.append(lane.driven("drive", "drive_en", vdd, *lane.windows([]), lane.WINDOW_EDGE))
    lines += code_lines(preset, changes, vdd)

    # write serializer on gated clocks, gate serializer, DQ driver as termination
    pu, pd = lane.code_nodes(codes.pu, 7), lane.code_nodes(codes.pd, 7)
    lines.append("xser d0 d1 d2 d3 d4 d5 d6 d7 wclk250 wclk500 wclk1g ser_q vdd_tx 0 serializer\n")
    lines.append("xgser g0 g1 g2 g3 g4 g5 g6 g7 clk250 clk500 clk1g gate_en vdd_gate 0 serializer\n")
    lines.append(f"xdrv dq_pad ser_q drive_en vdd_code {pu} {pd} vdd_code vddq_dq 0 driver\n")

    # receiver
    va, vb = lane.code_nodes(codes.vref_a, 6), lane.code_nodes(codes.vref_b, 6)
    line = " ".join(f"line_c{bit}" for bit in range(7, -1, -1))
    lines.append(f"xrcv dq_pad dqs_t_pad dqs_c_pad gate_en {va} {vb} {line} e3 e2 e1 e0 o3 o2 o1 o0 strobe4 "
                 "vdd_dqs vdd_rx vddq_ref 0 receiver\n")

    # DQ and its neighbours from the DRAM, moved by the drift against DQS
    lines.append("xchdq nb1_pad dq_pad nb2_pad nb1_dram dq_dram nb2_dram channel3\n")
    lines.append(lane.dram_pin("dq_dram", "dq", dram_t0 + shift, dq, dram_drive, []))
    for index, seed in enumerate(lane.NEIGHBOUR_SEEDS, 1):
        far = measure.prbs7(len(dq), seed=seed)
        lines.append(lane.dram_pin(f"nb{index}_dram", f"nb{index}d", dram_t0 + shift, far, dram_drive, []))
        lines.append(lane.dram_pin(f"nb{index}_pad", f"nb{index}c", lane.T_START, [1], [], [(0.0, np.inf)]))
    lines += lane.strobe_lines([(plan.read_start, plan.read_end + 2e-9)], codes, dram_t0, dqs)

    saved = "v(dq_pad) v(gate_en) v(strobe4) v(line_c0) v(line_c3) v(" + ") v(".join(
        name[2:-1] for name in EVEN + ODD) + ")"
    lines.append(lane.deck_tail(plan, saved))
    return "".join(lines)


def strobe4_events(waves, vdd, start, stop):
    """Strobe/4 edges between start and stop, each with the eight deser4 outputs it sees.

    Returns the level before the first edge and (time, rising, even bits, odd bits) for every
    edge, the bits as e3..e0 and o3..o0. A rising edge takes o0, e0, o1 and e1, a falling one the
    others, and every output it takes must hold for STABLE either side of it.
    """
    t = waves["time"]
    missing = [name for name in ("v(strobe4)",) + EVEN + ODD if name not in waves]
    if missing:
        raise RetrainError(f"no wave {', '.join(missing)}")
    rises = lane.crossings(t, waves["v(strobe4)"], vdd / 2)
    falls = lane.crossings(t, waves["v(strobe4)"], vdd / 2, rising=False)
    edges = sorted([(when, True) for when in rises if start < when < stop] +
                   [(when, False) for when in falls if start < when < stop])
    if not edges:
        raise RetrainError("strobe/4 did not toggle in the burst")
    for (_, first), (_, second) in zip(edges, edges[1:]):
        if first == second:
            raise RetrainError("strobe/4 edges do not alternate")
    level = int(not edges[0][1])

    changes = {name: np.concatenate((lane.crossings(t, waves[name], vdd / 2),
                                     lane.crossings(t, waves[name], vdd / 2, rising=False)))
               for name in EVEN + ODD}
    events = []
    for when, rising in edges:
        taken = (EVEN[0], EVEN[1], ODD[0], ODD[1]) if rising else (EVEN[2], EVEN[3], ODD[2], ODD[3])
        for name in taken:
            near = changes[name][np.abs(changes[name] - when) < STABLE]
            if len(near):
                raise RetrainError(f"{name[2:-1]} changes {1e12 * (near[0] - when):+.0f} ps from the strobe/4 "
                                   f"edge at {1e9 * when:.3f} ns that takes it")
        bits = {name: int(np.interp(when, t, waves[name]) > vdd / 2) for name in EVEN + ODD}
        even = "".join(str(bits[name]) for name in reversed(EVEN))
        odd = "".join(str(bits[name]) for name in reversed(ODD))
        events.append((float(when), rising, even, odd))
    return level, events


def parse_aligner(lines):
    """Preset, code after each rising edge, and the result, from the testbench's lines."""
    preset, codes, result = None, [], None
    for line in lines:
        if line.startswith("error:"):
            raise RetrainError(f"aligner testbench: {line}")
        if found := re.fullmatch(r"preset (\d+)", line.strip()):
            preset = int(found[1])
        elif found := re.fullmatch(r"edge (\d+) code (\d+)", line.strip()):
            if int(found[1]) != len(codes):
                raise RetrainError(f"aligner testbench: edge {found[1]} out of order")
            codes.append(int(found[2]))
        elif found := re.fullmatch(r"result_half (\d+) agreed ([01]) end_hit ([01])", line.strip()):
            result = (int(found[1]), found[2] == "1", found[3] == "1")
    if preset is None or result is None or not codes:
        raise RetrainError("aligner testbench: no preset, code or result")
    return Aligner(preset, codes, *result)


def build_aligner(folder):
    """Compile the aligner and its testbench in Icarus once for the run."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "aligner.vvp"
    logic_run.run(["iverilog", "-g2012", "-o", binary, "-s", "tb_retrain", HERE / "tb_retrain.sv",
                   ROOT / "rtl" / "mulstro_aligner.sv", ROOT / "rtl" / "mulstro_aligner_step.sv"], folder, 300)
    return binary


def run_aligner(binary, folder, preset, falling, level, events):
    """The RTL aligner in retrain mode on the strobe/4 edges and words of one burst."""
    folder = Path(folder).resolve()
    path = folder / "events.txt"
    path.write_text("".join(f"{int(rising)} {even} {odd}\n" for _, rising, even, odd in events))
    try:
        lines = logic_run.run(["vvp", "-n", binary, f"+events={path.name}", f"+preset={preset}",
                               f"+falling={int(falling)}", f"+level={level}"], folder, 300)
    except (logic_run.ToolError, subprocess.TimeoutExpired) as error:
        raise RetrainError(f"aligner testbench: {error}") from None
    (folder / "aligner.log").write_text("\n".join(lines) + "\n")
    return parse_aligner(lines)


def schedule(events, aligner, delay=CODE_DELAY):
    """Code changes as (time, code): each new code reaches the line delay after its rising edge."""
    rises = [when for when, rising, _, _ in events if rising]
    if len(rises) != len(aligner.codes):
        raise RetrainError(f"{len(rises)} rising edges but {len(aligner.codes)} codes")
    changes, code = [], aligner.preset
    for when, after in zip(rises, aligner.codes):
        if after != code:
            changes.append((when + delay, after))
            code = after
    return changes


def same_schedule(applied, found, tolerance=TIME_TOLERANCE):
    """Whether a burst's schedule is the one it ran with: the same codes, each change within tolerance."""
    if [code for _, code in applied] != [code for _, code in found]:
        return False
    return all(abs(a - b) <= tolerance for (a, _), (b, _) in zip(applied, found))


def half_to_code(half):
    """The sequencer's rounding of a kept edge in half codes to a preset code."""
    return min((half + 1) >> 1, 255)


def centre_code(low_half, high_half, split_half):
    """The sequencer's sampling code from two kept edges and the swapped locks' split, in half codes."""
    total = (2 * (low_half + high_half) + split_half + 4) >> 3
    return int(min(max(total, 0), 255))


def drift_step(delay_s, code):
    """Mean step of the line over one coarse step of codes around code (s)."""
    low, high = max(0, code - 4), min(255, code + 4)
    if high <= low or len(delay_s) != 256:
        raise RetrainError(f"no step of the line around code {code}")
    return (delay_s[high] - delay_s[low]) / (high - low)


def retrain_loop(header, cells, folder, codes, vdd, shift, preset, falling, plan):
    """Bursts on transistors until the RTL aligner's schedule is the one the burst ran with."""
    binary = build_aligner(folder / "aligner")
    changes, passes = [], []
    for number in range(1, PASS_LIMIT + 1):
        run = folder / f"burst{number}"
        text = retrain_deck(header, cells, lane.channel_file_in(run), codes, plan, vdd, shift, preset, changes)
        spice.run(text, run, timeout=lane.LANE_TIMEOUT)
        waves = lane.read_waves(run / "waves.txt")
        level, events = strobe4_events(waves, vdd, lane.T_START + codes.gate_on * UI, plan.stop)
        aligner = run_aligner(binary, run, preset, falling, level, events)
        found = schedule(events, aligner)
        passes.append({"changes": changes, "found": found, "aligner": aligner, "edges": len(events)})
        lane.report(f"retrain pass {number}", ran=codes_text(preset, changes), aligner=codes_text(preset, found),
                    result_half=aligner.result_half, agreed=int(aligner.agreed), end_hit=int(aligner.end_hit),
                    strobe4_edges=len(events))
        if same_schedule(changes, found):
            return aligner, passes
        changes = found
    raise RetrainError(f"the schedule did not settle in {PASS_LIMIT} passes")


def codes_text(preset, changes):
    return " ".join([str(preset)] + [f"{code}@{1e9 * when:.2f}ns" for when, code in changes])


def main():
    parser = argparse.ArgumentParser(description="Mulstro transistor lane: a retrain burst after a drift, then a read")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None, help="run folder, build/retrain/CORNER by default")
    parser.add_argument("--drift-steps", type=int, default=DRIFT_STEPS,
                        help="drift of DQ against DQS in steps of the line at the kept edge, positive for later data")
    args = parser.parse_args()
    corner = lane.corners()[args.corner]
    vdd = float(corner["vdd"])
    folder = Path(args.dir or ROOT / "build" / "retrain" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = ROOT / "build" / "corner" / f"{args.corner}.spice"
    lane.report("retrain lane", corner=args.corner, drift_steps=args.drift_steps)

    try:
        cells = netlist(folder)

        # codes as the lane's training on the model leaves them, gate slots from the logic
        values, codes = lane.model_codes(args.corner, header, cells, folder / "blocks", vdd)
        trained = codes.notes["trained"]
        latency, setup = lane.gate_timing(header, cells, folder / "blocks" / "gate", vdd)
        burst, read = retrain_plan(), lane.read_plan()
        edge_at = burst.first_strobe + codes.notes["source_to_rx_s"]
        found = lane.logic_gate(folder / "blocks" / "gate" / "logic", latency, setup, edge_at)
        codes.gate_on, codes.gate_off = lane.gate_codes(burst, edge_at, latency, found, RETRAIN_WORDS)
        read_codes = lane.Codes(**{**codes.__dict__})
        read_codes.gate_on, read_codes.gate_off = lane.gate_codes(read, edge_at, latency, found,
                                                                  lane.READ_BITS // 16)

        # kept edges and split in half codes, checked against the trained sampling code
        kept = [int(round(2 * mean)) for mean in trained["kept"]]
        split = int(round(2 * trained["split"]))
        if centre_code(kept[0], kept[1], split) != codes.delay:
            raise RetrainError(f"kept edges {kept} and split {split} (half codes) do not give the sampling "
                               f"code {codes.delay}")
        preset = half_to_code(kept[0])
        falling = trained["kinds"][0] == "falling"
        step = drift_step(values["delay_s"], preset)
        shift = args.drift_steps * step
        lane.report("before", kept_half=kept, kinds=trained["kinds"], split_half=split, sampling_code=codes.delay,
                    preset=preset, gate_on=codes.gate_on, gate_off=codes.gate_off, step_ps=1e12 * step,
                    drift_ps=1e12 * shift)
        blocks_cpu = lane.cpu_seconds()

        # retrain burst of edge A, then the read at the new sampling code
        aligner, passes = retrain_loop(header, cells, folder, codes, vdd, shift, preset, falling, burst)
        if aligner.end_hit:
            raise RetrainError("the retrain reached an end of the line and would be discarded")
        sampling = centre_code(aligner.result_half, kept[1], split)
        read_codes.delay = sampling
        retrain_cpu = lane.cpu_seconds()
        run = folder / "read"
        deck = lane.read_deck(header, cells, lane.channel_file_in(run), read_codes, read, vdd, shift=shift)
        waves = lane.run_deck(deck, run)
        result = lane.read_figures(deck, waves, vdd)
    except (spice.SimulationError, parameters.ParameterError, vref.BenchError, ValueError, FileNotFoundError,
            logic_run.ToolError, RetrainError) as error:
        print(f"retrain lane failed: {error}", file=sys.stderr)
        return 1

    # figures for the record
    figures = {
        "corner": args.corner,
        "drift_steps": args.drift_steps,
        "drift_ps": round(1e12 * shift, 1),
        "step_ps": round(1e12 * step, 2),
        "edge_a_kind": trained["kinds"][0],
        "kept_half_before": f"{kept[0]} {kept[1]}",
        "preset_code": preset,
        "schedule": codes_text(preset, passes[-1]["found"]),
        "passes": len(passes),
        "kept_half_after": f"{aligner.result_half} {kept[1]}",
        "edge_a_moved_steps": (aligner.result_half - kept[0]) / 2,
        "all_votes_agreed": int(aligner.agreed),
        "sampling_code_before": codes.delay,
        "sampling_code_after": sampling,
        "read_bits": result["read_bits"],
        "read_errors": result["read_errors"],
        "read_eye_height_mv": round(result["read_eye_height_mv"], 1),
        "read_eye_width_ui": round(result["read_eye_width_ui"], 3),
        "cpu_s_blocks": round(blocks_cpu, 1),
        "cpu_s_retrain": round(retrain_cpu - blocks_cpu, 1),
        "cpu_s": round(lane.cpu_seconds(), 1),
    }
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0 if result["read_errors"] == 0 and result["read_bits"] >= lane.READ_BITS - 1 else 1


if __name__ == "__main__":
    sys.exit(main())
