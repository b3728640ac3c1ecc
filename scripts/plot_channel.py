#!/usr/bin/env python3
"""DQ insertion loss plot"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from mulstro import channel  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TARGET = ROOT / "doc" / "plots" / "channel_loss.png"


def main():
    # evaluate the model with and without pads
    print("evaluating the channel model from 10 MHz to 10 GHz")
    freqs = np.logspace(7, 10, 301)
    bare = -channel.network(freqs, pads=False).s_db[:, 1, 0]
    padded = -channel.network(freqs, pads=True).s_db[:, 1, 0]
    at_1ghz = channel.loss_db(1e9)

    # draw
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.semilogx(freqs, bare, color="tab:blue", label="pads excluded")
    axes.semilogx(freqs, padded, color="tab:orange", linestyle="--", label="200 fF pads at both ends")
    axes.plot([1e9], [at_1ghz], "o", color="black")
    axes.annotate(f"{at_1ghz:.2f} dB at 1 GHz", (1e9, at_1ghz), xytext=(12, -4), textcoords="offset points")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("DQ insertion loss (dB)")
    axes.set_xlim(freqs[0], freqs[-1])
    axes.invert_yaxis()
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left")
    figure.text(0.01, 0.01, "From the channel model (mulstro.channel), scikit-rf view, 40 ohm ports, "
                "neighbours terminated", fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))

    # save
    TARGET.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(TARGET)
    print(f"wrote {TARGET} ({TARGET.stat().st_size // 1024} kB), loss_db_1ghz = {at_1ghz:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
