#!/usr/bin/env python3
"""Read eye at the slicer input"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.lane import lane  # noqa: E402
from mulstro import channel  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="plot the read eye of one lane run")
    parser.add_argument("run", help="the lane's run folder, holding lane/read/waves.txt")
    parser.add_argument("--corner", required=True, help="corner name for the title and file")
    args = parser.parse_args()
    waves_path = Path(args.run) / "lane" / "read" / "waves.txt"
    if not waves_path.is_file():
        print(f"no lane waveforms in {args.run}: run the lane first", file=sys.stderr)
        return 1

    # measure the read burst as the lane does
    print(f"reading {waves_path}", flush=True)
    waves = lane.read_waves(waves_path)
    plan = lane.read_plan()
    sent = lane.read_data_bits(plan.read_bits)
    t, v = waves["time"], waves["v(dq_pad)"]
    burst = (t > plan.read_data) & (t < plan.read_end + lane.TAIL)
    threshold = float(np.mean(waves["v(xrcv.vrefa)"][burst]))
    opening, t0 = lane.burst_eye(t, v, threshold, sent, plan.read_data + channel.delay_s(), "read")

    # fold two UI around the eye centre, each trace coloured by the bit sent
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    phase = np.linspace(-lane.UI, lane.UI, 200)
    for index, bit in enumerate(sent[1:-1], 1):
        centre = t0 + (index + 0.5) * lane.UI
        axes.plot(1e12 * phase, np.interp(centre + phase, t, v), color="tab:red" if bit else "tab:blue",
                  linewidth=0.5, alpha=0.5)
    axes.axhline(threshold, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("time from the bit centre (ps)")
    axes.set_ylabel("DQ at the slicer input (V)")
    axes.set_title(f"Read eye, {args.corner}, lane with extracted delay cells: {1e3 * opening['height_v']:.0f} mV, "
                   f"{opening['width_ui']:.2f} UI")
    target = ROOT / "doc" / "plots" / f"read_eye_{args.corner}.png"
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target} ({target.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
