#!/usr/bin/env python3
"""Read eye at the slicer input"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from mulstro import lane, measure  # noqa: E402

TARGET = ROOT / "doc" / "plots" / "read_eye_tt.png"


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "lane" / "tt"
    waves_path = run / "lane" / "waves.txt"
    if not waves_path.is_file():
        print(f"no lane waveforms in {run}: run the lane at the typical corner first", file=sys.stderr)
        return 1

    # take the read burst from the lane run
    print(f"reading {waves_path}")
    waves = lane.read_waves(waves_path)
    plan = lane.lane_plan()
    t, v = waves["time"], waves["v(dq_pad)"]
    span = (t > plan.read_data + 2 * lane.UI) & (t < plan.read_end - 2 * lane.UI)
    eye = measure.eye(t[span], v[span], lane.UI, t[span][0])

    # fold two UI around the eye centre
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    start = t[span][0] + eye["centre_s"] - lane.UI
    period = 2 * lane.UI
    phase = (t[span] - start) % period
    order = np.argsort(t[span])
    volts, phases = v[span][order], phase[order]
    cuts = np.nonzero(np.diff(phases) < 0)[0] + 1
    for piece_t, piece_v in zip(np.split(phases, cuts), np.split(volts, cuts)):
        axes.plot(piece_t * 1e12, piece_v, color="tab:blue", linewidth=0.6, alpha=0.5)
    axes.set_xlabel("time (ps), two UI")
    axes.set_ylabel("DQ at the slicer input (V)")
    axes.set_title(f"height {1e3 * eye['height_v']:.0f} mV, width {eye['width_ui']:.2f} UI")
    axes.grid(True, alpha=0.3)
    figure.text(0.01, 0.01, "Transistor lane (schematic), typical corner, read burst of PRBS7, "
                "no noise or jitter sources", fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))

    # save
    TARGET.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(TARGET)
    print(f"wrote {TARGET} ({TARGET.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
