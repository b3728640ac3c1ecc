#!/usr/bin/env python3
"""Delay code during training, one DQ"""

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mulstro.model import aligner, parameters  # noqa: E402
from mulstro.model.receiver import Receiver  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="plot the delay code against UI for one DQ during deskew")
    parser.add_argument("--parameters", default="tt", help="corner name or parameter file")
    parser.add_argument("--start", type=int, default=0, help="start code")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots" / "training_tt.png"))
    args = parser.parse_args()

    # train one DQ from the start code at the middle reference code
    values = parameters.load(args.parameters)
    sampler = aligner.TrainingSampler(Receiver(values, seed=1), vref_codes=(32, 32), seed=1)
    training = aligner.train(sampler, args.start)
    if training.error:
        print(f"training failed: {training.error}", file=sys.stderr)
        return 1
    print(f"start {args.start}: sampling code {training.sampling_code}, kept edges {training.kept}, "
          f"settled after {training.settle_ui} UI of {aligner.WORD_BITS * training.words}")

    # plot the code of each lock
    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=110)
    begin = 0
    names = ["first lock", "second lock"] + ["final lock"] * (len(training.locks) - 4) + ["swapped ties"] * 2
    for name, lock in zip(names, training.locks):
        part = training.history[begin:begin + lock.words]
        axes.plot([aligner.WORD_BITS * words for words, _, _ in part], [code for _, code, _ in part],
                  drawstyle="steps-post", label=f"{name} ({lock.final_kind}, {lock.mean:g})")
        begin += lock.words
    axes.axhline(training.sampling_code, color="grey", linestyle=":", label=f"sampling code {training.sampling_code}")
    axes.axvline(training.settle_ui, color="black", linewidth=0.8, linestyle="--", label="settled")
    axes.set_xlabel("training pattern (UI)")
    axes.set_ylabel("delay code")
    axes.set_ylim(0, 255)
    axes.set_title(f"Model deskew of one DQ from code {args.start}, {values['corner']} parameters\n"
                   f"from {values['runs']['kind']} block runs", fontsize=8)
    axes.legend(fontsize=6, loc="best")
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
