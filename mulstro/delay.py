"""Delay versus code of the strobe delay line."""

import argparse
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from mulstro import spice

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = [ROOT / "build/wrapped/delay_coarse.spice", ROOT / "build/wrapped/delay_fine.spice",
            ROOT / "spice/delay_line.sp"]
EDGE = 50e-12
SETTLE = 0.3e-9
WIDTH = 0.5e-9
BATCH = 16

# load of every line under test, the strobe buffer's input
LOAD = """.subckt delay_load in out vdd vss
XMN out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
.ends"""


def supply(header):
    return float(re.search(r"(?m)^\.param\s+vdd\s*=\s*([0-9.]+)", header)[1])


def bound(header, code):
    """Generous upper bound of the delay at code, from the gate delay of the corner."""
    gate = 50e-12 if supply(header) < 1.17 else 30e-12
    return gate * (4 * (code >> 4) + 2 * (code >> 3 & 1) + 14)


def initial(instance, code, vdd, chains=("xchain",)):
    """.ic line for one line at code with its input low.

    The slow turn selects take nanoseconds to settle from zero, and the chain would need one full delay.
    """
    coarse, levels = code >> 4, []
    for bit in range(4):
        levels.append((f"{instance}.xdecode.early{bit}", coarse >> bit & 1))
    for cell in range(15):
        levels += [(f"{instance}.pass{cell}", coarse > cell), (f"{instance}.turn{cell}", coarse <= cell)]
    levels += [(f"{instance}.pass_half", code >> 3 & 1), (f"{instance}.turn_half", not code >> 3 & 1)]
    for chain in (f"{instance}.{name}" for name in chains):
        for cell in [f"xcell{index}" for index in range(16)] + ["xhalf"]:
            levels += [(f"{chain}.{cell}.{node}", True) for node in ("forward", "turned", "returned")]
        levels += [(f"{chain}.x{index}", False) for index in range(1, 17)]
        levels += [(f"{chain}.r{index}", False) for index in range(16)]
        levels += [(f"{chain}.h", False), (f"{chain}.hout", False), (f"{chain}.xfine.mid", True)]
        levels += [(f"{chain}.xfine.load{bit}", True) for bit in range(3)]
    return ".ic " + " ".join(f"v({node})={vdd if high else 0}" for node, high in levels)


def pwl(points):
    return "pwl(" + " ".join(f"{t:.5g} {v:.4g}" for t, v in points) + ")"


def deck(header, netlists, codes):
    """One transient: every code is its own line, all driven by the same pulse."""
    vdd = supply(header)
    half = vdd / 2
    longest = max(bound(header, code) for code in codes)
    start = SETTLE
    fall = start + WIDTH
    stop = fall + EDGE + longest + SETTLE
    lines = ["* delay line, delay versus code", header]
    lines += [f".include {Path(name).resolve()}" for name in netlists]
    lines += [LOAD, "Vdd vdd 0 {vdd}", "Vss vss 0 0"]

    # one pulse through the source impedance
    points = [(0, 0), (start, 0), (start + EDGE, vdd), (fall, vdd), (fall + EDGE, 0)]
    lines += [f"Vin source 0 {pwl(points)}", "Rin source in 50"]

    # code bits tied to the rails, one line and one load per code
    for code in codes:
        bits = " ".join("vdd" if code >> bit & 1 else "vss" for bit in range(7, -1, -1))
        lines += [f"Xline{code} in out{code} {bits} vdd vss delay_line",
                  f"Xload{code} out{code} strobe{code} vdd vss delay_load", initial(f"xline{code}", code, vdd)]

    # start from the .ic levels, which is far cheaper than an operating point
    lines += [f".tran 20p {stop:.5g} uic"]
    for code in codes:
        lines += [f".meas tran rise_{code} trig v(in) val={half} rise=1 targ v(out{code}) val={half} rise=1 td={start:.5g}",
                  f".meas tran fall_{code} trig v(in) val={half} fall=1 targ v(out{code}) val={half} fall=1 td={fall:.5g}"]
    return "\n".join(lines + [".end"]) + "\n"


def edges(header, netlists, folder, codes):
    """Rising and falling delay at each code from one ngspice run."""
    found = spice.measures(spice.run(deck(header, netlists, codes), folder))
    result = {}
    for code in codes:
        rise, fall = found.get(f"rise_{code}"), found.get(f"fall_{code}")
        if rise is None or fall is None:
            raise spice.SimulationError(f"no delay measured at code {code} in {folder}")
        result[code] = (rise, fall)
    return result


def batches(codes):
    """Codes in runs of BATCH, neighbours together so each run stops soon after its longest delay."""
    ordered = sorted(set(codes))
    return [ordered[start:start + BATCH] for start in range(0, len(ordered), BATCH)]


def sweep_edges(header, netlists, folder, codes, jobs=1):
    parts = batches(codes)
    folder = Path(folder)
    if jobs <= 1:
        runs = [edges(header, netlists, folder / f"run{index}", part) for index, part in enumerate(parts)]
    else:
        with ProcessPoolExecutor(jobs) as pool:
            futures = [pool.submit(edges, header, netlists, folder / f"run{index}", part)
                       for index, part in enumerate(parts)]
            runs = [future.result() for future in futures]
    result = {}
    for run in runs:
        result.update(run)
    return result


def sweep(header: str, netlists: list[Path], folder: Path, codes: list[int], jobs: int = 1) -> dict[int, float]:
    """Delay in seconds from in to out at each code, the mean of the rising and falling edges."""
    return {code: (rise + fall) / 2 for code, (rise, fall) in sweep_edges(header, netlists, folder, codes, jobs).items()}


def report(delays, skew):
    """Range, steps and boundary steps of a sweep, as name = value lines."""
    codes = sorted(delays)
    print(f"range_ps = {(delays[codes[-1]] - delays[codes[0]]) * 1e12:.2f}")
    steps = {code: delays[code + 1] - delays[code] for code in codes if code + 1 in delays}
    if steps:
        worst = max(steps, key=steps.get)
        least = min(steps, key=steps.get)
        print(f"step_ps = {steps[worst] * 1e12:.2f}  (code {worst} to {worst + 1})")
        print(f"min_step_ps = {steps[least] * 1e12:.2f}  (code {least} to {least + 1})")
    coarse = [code for code in codes if code % 8 == 0]
    if len(coarse) > 1:
        spans = [(delays[b] - delays[a]) / ((b - a) // 8) for a, b in zip(coarse, coarse[1:])]
        print(f"coarse_step_ps = {sum(spans) / len(spans) * 1e12:.2f}  "
              f"(from {min(spans) * 1e12:.1f} to {max(spans) * 1e12:.1f})")
    for code in codes:
        if code % 8 == 7 and code + 1 in delays:
            print(f"boundary_{code}_{code + 1}_ps = {(delays[code + 1] - delays[code]) * 1e12:.2f}")
        if code % 8 == 0 and code + 7 in delays and code + 8 in delays:
            share = (delays[code + 7] - delays[code]) / (delays[code + 8] - delays[code])
            print(f"fine_share_{code} = {share:.3f}")
    for code, value in skew.items():
        print(f"rise_minus_fall_{code}_ps = {value * 1e12:.2f}")


def spot_codes():
    """Every coarse code, and the fine ends around the first, second and last coarse steps."""
    return sorted(set(range(0, 256, 8)) | {7, 15, 247, 255})


def main():
    parser = argparse.ArgumentParser(description="delay versus code at one corner")
    parser.add_argument("corner", nargs="?", default="tt")
    parser.add_argument("--dir", default=None)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--codes", choices=["all", "coarse"], default="all")
    args = parser.parse_args()
    folder = Path(args.dir or f"/tmp/delay_{args.corner}")
    header = (ROOT / f"build/corner/{args.corner}.spice").read_text()
    codes = list(range(256)) if args.codes == "all" else spot_codes()

    # run the codes in batches of parallel lines
    print(f"delay line at {args.corner}, {len(codes)} codes in {len(batches(codes))} runs", flush=True)
    found = sweep_edges(header, NETLISTS, folder, codes, args.jobs)
    delays = {code: (rise + fall) / 2 for code, (rise, fall) in sorted(found.items())}
    for code, (rise, fall) in sorted(found.items()):
        print(f"code {code:3d} delay {delays[code] * 1e12:8.1f} ps  rise {rise * 1e12:8.1f}  fall {fall * 1e12:8.1f}")
    report(delays, {255: found[255][0] - found[255][1]} if 255 in found else {})
    return 0


if __name__ == "__main__":
    sys.exit(main())
