#!/usr/bin/env python3
"""Slicer and deser4 overdrive sweep"""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from mulstro import corner, spice, subckt  # noqa: E402

OVERDRIVES_MV = [10, 30, 100, 300, 600]
PERIOD = 1e-9
START = 2e-9
PULSES = 137
EDGE = 50e-12
TAIL = 20e-9
SOURCE_OHMS = 50


def prbs7(count, seed=0x7F):
    state, bits = seed, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def pwl(levels, times):
    """PWL text stepping to levels[i] at times[i], each step one EDGE long and centred on its time."""
    points = [(0.0, levels[0])]
    for level, time in zip(levels[1:], times[1:]):
        if level != points[-1][1]:
            points += [(time - EDGE / 2, points[-1][1]), (time + EDGE / 2, level)]
    return " ".join(f"{t * 1e12:.1f}p {v:.5g}" for t, v in points)


def rising_times(pulses):
    return [START + n * PERIOD for n in range(pulses)]


def divider_count(n):
    """Count 2 clk250 + clk500 after strobe rising edge n. Like the divider cell it counts down, because clk250
    toggles as clk500 rises."""
    return -(n + 1) % 4


def deck(name, overdrive, delay, pulses):
    settings = corner.corners()[name]
    vdd = settings["vdd"]
    vddq = settings["params"]["vddq"]
    vref = 0.74 * vddq
    bits = prbs7(2 * pulses)
    rises = rising_times(pulses)

    # strobe and its complement stop low and high after the last pulse
    edges, strobe = [0.0], [0.0]
    for time in rises:
        edges += [time, time + PERIOD / 2]
        strobe += [vdd, 0.0]
    complement = [vdd - level for level in strobe]

    # behavioural divider for this block bench only, toggling delay after every strobe rising edge
    divider_times, fast, slow = [0.0], [0.0], [0.0]
    for n, time in enumerate(rises):
        count = divider_count(n)
        divider_times.append(time + delay)
        fast.append(vdd * (count & 1))
        slow.append(vdd * (count >> 1))

    # data centred on the strobe edges
    # Above about 310 mV the one level lies beyond VDDQ, which the pad never delivers; those runs only stress the slicer.
    data_times = [0.0] + [START + (index - 0.5) * PERIOD / 2 for index in range(1, len(bits))]
    levels = [vref + (1 if bit else -1) * overdrive for bit in bits]

    stop = rises[-1] + PERIOD + TAIL
    return f"""* slicer and deser4 overdrive {overdrive * 1e3:g} mV, corner {name}
.include {name}.spice
.include slicer.spice
.include deser4.spice

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* strobe, complement and divider outputs through 50 ohm
VS s_src 0 PWL({pwl(strobe, edges)})
RS s_src s {SOURCE_OHMS}
VSB sb_src 0 PWL({pwl(complement, edges)})
RSB sb_src sb {SOURCE_OHMS}
V500 c500_src 0 PWL({pwl(fast, divider_times)})
R500 c500_src clk500 {SOURCE_OHMS}
V250 c250_src 0 PWL({pwl(slow, divider_times)})
R250 c250_src clk250 {SOURCE_OHMS}

* PRBS7 on DQ through 50 ohm
VDQ dq_src 0 PWL({pwl(levels, data_times)})
RDQ dq_src dq {SOURCE_OHMS}

* reference taps A and B, each held on a MIM capacitor
VREF ref_src 0 {vref:.5g}
RREFA ref_src refa 2k
XCHA refa vss cap_cmim w=30e-6 l=30e-6 m=1
RREFB ref_src refb 2k
XCHB refb vss cap_cmim w=30e-6 l=30e-6 m=1

* even path decides at strobe rising, odd path at strobe falling
XSE dq refa s qe qbe vdd vss slicer
XDE qe sb clk500 clk250 we3 we2 we1 we0 vdd vss deser4
XSO dq refb sb qo qbo vdd vss slicer
XDO qo s clk500 clk250 wo3 wo2 wo1 wo0 vdd vss deser4

* read-logic inputs and a matching dummy on qb
{load_lines()}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p {stop * 1e9:.3f}n 0 5p
wrdata waves.txt v(s) v(sb) v(qe) v(qo) v(we0) v(we1) v(we2) v(we3) v(wo0) v(wo1) v(wo2) v(wo3)
.endc
.end
""", bits


def load_lines():
    lines = []
    for net in ["we0", "we1", "we2", "we3", "wo0", "wo1", "wo2", "wo3", "qbe", "qbo"]:
        lines.append(f"XLP{net} {net}_l {net} vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1")
        lines.append(f"XLN{net} {net}_l {net} vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1")
    return "\n".join(lines)


def crossings(time, wave, level, rising=None):
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    found = []
    for i in index:
        up = bool(above[i + 1])
        if rising is not None and up != rising:
            continue
        t = time[i] + (level - wave[i]) * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i])
        found.append((t, up))
    return found


def check(folder, bits, vdd, pulses):
    table = np.loadtxt(folder / "waves.txt", skiprows=1)
    time = table[:, 0]
    columns = dict(zip(["s", "sb", "qe", "qo"], table[:, 1:5].T))
    words = {"even": table[:, 5:9], "odd": table[:, 9:13]}
    rises = rising_times(pulses)
    results = {}

    for path, offset in (("even", 0), ("odd", 1)):
        # writes into each slot
        writes = []
        for n, rise in enumerate(rises):
            written = rise + PERIOD / 2 if path == "even" else rise + PERIOD
            if path == "odd" and n + 1 >= pulses:
                continue
            # the slot is 3 minus the divider count present at the decision edge
            slot = 3 - (divider_count(n - 1) if path == "even" else divider_count(n))
            writes.append((written, slot, bits[2 * n + offset]))

        # compare whole words, sampled between the slot 3 and the next slot 0 writes
        compared = errors = 0
        for index, (written, slot, _) in enumerate(writes):
            if slot != 3 or index < 3 or writes[index - 3][1] != 0:
                continue
            # the registers answer 340 ps (ff) to 640 ps (ss) after their clock, so sample 1.1 ns after the write edge
            sample = written + 1.1e-9
            expected = [entry[2] for entry in writes[index - 3:index + 1]]
            got = [int(np.interp(sample, time, words[path][:, k]) > vdd / 2) for k in range(4)]
            compared += 4
            errors += sum(e != g for e, g in zip(expected, got))

        # after the strobe stops every register keeps its last bit
        last = {}
        for written, slot, bit in writes:
            last[slot] = bit
        held = [int(words[path][-1, k] > vdd / 2) for k in range(4)]
        hold_errors = sum(last[k] != held[k] for k in range(4))

        # slicer clock to q, both q edges
        clock = columns["s"] if path == "even" else columns["sb"]
        clock_edges = [t for t, _ in crossings(time, clock, vdd / 2, rising=True)]
        delays = {True: [], False: []}
        for t, up in crossings(time, columns["qe" if path == "even" else "qo"], vdd / 2):
            before = [edge for edge in clock_edges if edge < t]
            if before and t > START:
                delays[up].append(t - before[-1])
        results[path] = dict(bits=compared, errors=errors, hold_errors=hold_errors,
                             rise=max(delays[True]) if delays[True] else float("nan"),
                             fall=max(delays[False]) if delays[False] else float("nan"),
                             fastest=min(delays[True] + delays[False]) if delays[True] else float("nan"))
    return results


def prepare(folder, name):
    # netlist both leaves and write the corner header beside the decks
    cells = ["slicer", "deser4"]
    subprocess.run(["make", "-s"] + [f"build/netlist/{cell}.spice" for cell in cells], cwd=ROOT, check=True)
    for cell in cells:
        text = (ROOT / "build" / "netlist" / f"{cell}.spice").read_text()
        (folder / f"{cell}.spice").write_text(subckt.restore(text))
    (folder / f"{name}.spice").write_text(corner.header(name))


def main():
    parser = argparse.ArgumentParser(description="slicer and deser4 overdrive sweep")
    parser.add_argument("folder")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--delay", type=float, default=200, help="divider delay after strobe rising (ps)")
    parser.add_argument("--overdrive", type=float, nargs="*", default=OVERDRIVES_MV, help="mV")
    parser.add_argument("--jobs", type=int, default=5)
    args = parser.parse_args()

    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    prepare(folder, args.corner)
    vdd = corner.corners()[args.corner]["vdd"]

    # write every deck first
    runs = []
    for millivolts in args.overdrive:
        run_folder = folder / f"{args.corner}_od{millivolts:g}mV"
        run_folder.mkdir(exist_ok=True)
        for name in ["slicer.spice", "deser4.spice", f"{args.corner}.spice"]:
            (run_folder / name).write_text((folder / name).read_text())
        text, bits = deck(args.corner, millivolts * 1e-3, args.delay * 1e-12, PULSES)
        (run_folder / "deck.sp").write_text(text)
        runs.append((millivolts, run_folder, text, bits))
    print(f"wrote {len(runs)} decks in {folder}, corner {args.corner}, divider delay {args.delay:g} ps", flush=True)

    def simulate(entry):
        millivolts, run_folder, text, bits = entry
        try:
            spice.run(text, run_folder)
        except spice.SimulationError as error:
            return millivolts, None, str(error)
        return millivolts, check(run_folder, bits, vdd, PULSES), None

    # run the decks and compare the words
    failed = False
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for millivolts, results, error in pool.map(simulate, runs):
            if error:
                print(f"overdrive {millivolts:g} mV: run failed: {error}", flush=True)
                failed = True
                continue
            for path, result in results.items():
                print(f"overdrive {millivolts:g} mV, {path}:", flush=True)
                print(f"bits = {result['bits']}")
                print(f"errors = {result['errors']}")
                print(f"hold_errors = {result['hold_errors']}")
                print(f"clk_to_q_rise_max_ps = {result['rise'] * 1e12:.1f}")
                print(f"clk_to_q_fall_max_ps = {result['fall'] * 1e12:.1f}")
                print(f"clk_to_q_min_ps = {result['fastest'] * 1e12:.1f}", flush=True)
                if result["errors"] or result["hold_errors"] or result["bits"] == 0:
                    failed = True

    print("FAIL" if failed else "PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
