#!/usr/bin/env python3
"""Model bathtub at one corner"""

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mulstro.model import aligner, eye, figures, parameters  # noqa: E402
from mulstro.model.receiver import Receiver  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="plot the model's bathtub of both slicers at a corner")
    parser.add_argument("--parameters", default="tt", help="corner name or parameter file")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots" / "bathtub_tt.png"))
    args = parser.parse_args()

    # train one DQ, then the references, as the model bench does
    values = parameters.load(args.parameters)
    receiver = Receiver(values, seed=1)
    training = aligner.train(aligner.TrainingSampler(receiver, vref_codes=(32, 32), seed=1), 0)
    if training.error:
        print(f"training failed: {training.error}", file=sys.stderr)
        return 1
    statistical = eye.statistical_eye(values)
    vref_codes = figures.train_references(receiver, statistical, training.sampling_code)
    best, both = figures.timing_margin(receiver, statistical, training.sampling_code, vref_codes)
    print(f"sampling code {training.sampling_code}, references {vref_codes}, "
          f"timing margin {best['margin_ui']:.3f} UI at 1e-12 with {receiver.jitter_s * 1e12:g} ps rms jitter, "
          f"{receiver.noise_v * 1e3:g} mV rms noise and +/-{receiver.supply_jitter_s * 1e12:.3g} ps supply jitter "
          f"({parameters.SUPPLY_SOURCE})")

    # plot the error rate of each slicer
    ui = values["ui_s"]
    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=110)
    for item, name in zip(both, ("even slicer", "odd slicer")):
        rate = np.maximum(item["rate"], 1e-30)
        axes.semilogy(statistical.phases / ui, rate, label=f"{name}, margin {item['margin_ui']:.3f} UI")
        axes.axvline(item["phase_s"] / ui, linestyle=":", color=axes.lines[-1].get_color())
    axes.axhline(eye.TARGET_BER, color="black", linewidth=0.8, linestyle="--")
    axes.set_ylim(1e-20, 1)
    axes.set_xlabel("sampling phase after the bit's pad crossing (UI)")
    axes.set_ylabel("bit error rate (estimate)")
    axes.set_title(f"Model bathtub, {values['corner']} parameters from {values['runs']['kind']} block runs:\n"
                   f"{receiver.jitter_s * 1e12:g} ps rms jitter, {receiver.noise_v * 1e3:g} mV rms noise, +/-1-step dither,\n"
                   f"+/-{receiver.supply_jitter_s * 1e12:.3g} ps supply jitter ({parameters.SUPPLY_SOURCE})",
                   fontsize=7)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
