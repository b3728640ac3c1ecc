#!/usr/bin/env python3
"""Composed delays against the stepped sweep"""

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import delay  # noqa: E402
from mulstro import delay as stepped  # noqa: E402
from mulstro import spice  # noqa: E402

RUNS = ((0, 16), (240, 255))
CLOSE = 0.3e-12

# Each code is held long enough to average the last AVERAGE edges of each direction that leave in
# the last WINDOW of its hold. A single edge scatters by about 1 ps under the 20 ps time step, which
# is as large as the differences looked for. Every averaged edge leaves at least 1.5 ns after a fine
# step, 3.5 ns after a half-cell step and 7.5 ns after a coarse step, when the settling window has
# closed at ss.
HOLDS = (8, 12, 20)
WINDOW = 2.5e-9
AVERAGE = 2


def mean(pair):
    return (pair[0] + pair[1]) / 2


def main():
    parser = argparse.ArgumentParser(description="composed delays beside a stepped sweep of codes 0-16 and 240-255")
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--header", default=None, help="corner header, such as a mismatch sample's, "
                        "instead of build/corner/CORNER.spice")
    parser.add_argument("--runs", nargs="+", default=[f"{first}-{last}" for first, last in RUNS],
                        help="stepped runs of codes, each FIRST-LAST")
    parser.add_argument("--dir", default=None)
    parser.add_argument("--wrapped", default=None, help="folder of wrapped leaf netlists")
    parser.add_argument("--jobs", type=int, default=2, help="stepped sweeps run side by side")
    args = parser.parse_args()
    header_path = Path(args.header) if args.header else ROOT / "build" / "corner" / f"{args.corner}.spice"
    runs = [tuple(int(code) for code in run.split("-")) for run in args.runs]
    folder = Path(args.dir or ROOT / "build" / "delay-compare" / args.corner)
    files = stepped.netlists(args.wrapped, phases=True)
    header = header_path.read_text()

    # both stepped sweeps on the composed bench's line and load, and the composed run, two at a time
    print(f"delay compare from {header_path}: stepped codes {runs} and the composed bench in {folder}", flush=True)
    try:
        with ProcessPoolExecutor(max_workers=args.jobs) as pool:
            jobs = [pool.submit(stepped.stepped, header, files, folder / f"stepped_{first}_{last}", first, last,
                                HOLDS, phases=True, window=WINDOW, average=AVERAGE) for first, last in runs]
            own = pool.submit(delay.run, header_path, files, folder / "composed")
            results = [job.result() for job in jobs]
            _, composed, composed_seconds = own.result()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"delay compare failed: {error}", file=sys.stderr)
        return 1
    for (first, last), (_, seconds) in zip(runs, results):
        print(f"stepped {first} to {last}: {seconds:.0f} CPU s")
    print(f"composed: {composed_seconds:.0f} CPU s")

    # every adjacent step of both runs
    differences = []
    print("codes      stepped  composed  difference (ps)")
    for (first, last), (found, _) in zip(runs, results):
        for code in range(first, last):
            reference = mean(found[code + 1]) - mean(found[code])
            measured = mean(composed[code + 1]) - mean(composed[code])
            differences.append((code, measured - reference))
            mark = "  boundary" if code % 8 == 7 else ""
            print(f"{code:3d} to {code + 1:3d}  {reference * 1e12:8.2f}  {measured * 1e12:8.2f}  "
                  f"{(measured - reference) * 1e12:+8.2f}{mark}")

    # offsets of the delays themselves
    for (first, last), (found, _) in zip(runs, results):
        offsets = [mean(composed[code]) - mean(found[code]) for code in range(first, last + 1)]
        print(f"delay offset, codes {first} to {last}: {min(offsets) * 1e12:+.2f} to {max(offsets) * 1e12:+.2f} ps")
    worst = max(differences, key=lambda item: abs(item[1]))
    close = sum(abs(value) <= CLOSE for _, value in differences)
    print(f"steps_compared = {len(differences)}")
    print(f"steps_within_0p3_ps = {close}")
    print(f"step_difference_max_ps = {abs(worst[1]) * 1e12:.2f}")
    print(f"step_difference_max_code = {worst[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
