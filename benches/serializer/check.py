"""Serializer bench check."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from mulstro.spice import SimulationError, run  # noqa: E402

DECK = Path(__file__).with_name("serializer_tt.sp")
UI = 0.5e-9
WORDS = 20
SKIPPED_WORDS = 1


def prbs7(count):
    """PRBS7, x^7 + x^6 + 1, seed all ones."""
    state = 0x7F
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return np.array(bits)


def crossings(time, value, level, rising):
    """Interpolated times at which value crosses level in one direction."""
    above = value > level
    index = np.nonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def transition_times(time, value, low, high, rising):
    """10-90 % times of every full transition of value."""
    start = crossings(time, value, low if rising else high, rising)
    end = crossings(time, value, high if rising else low, rising)
    found = []
    for moment in start:
        later = end[end > moment]
        if len(later):
            found.append(later[0] - moment)
    return np.array(found)


def main():
    parser = argparse.ArgumentParser(description="run the serializer bench and compare q with the PRBS7 words")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None)
    parser.add_argument("--reuse", action="store_true", help="check the waveform already in --dir")
    args = parser.parse_args()
    folder = Path(args.dir or f"/tmp/run_ser/{args.corner}")

    # run the deck at the chosen corner
    if not args.reuse:
        print(f"running serializer bench at {args.corner} in {folder}", flush=True)
        deck = DECK.read_text().replace("$ROOT", str(ROOT))
        deck = deck.replace("build/corner/tt.spice", f"build/corner/{args.corner}.spice")
        try:
            run(deck, folder)
        except SimulationError as error:
            print(error, file=sys.stderr)
            return 1

    # read the waveforms
    data = np.loadtxt(folder / "serializer.txt")
    time, q, clk250 = data[:, 0], data[:, 1], data[:, 2]
    header = (ROOT / "build" / "corner" / f"{args.corner}.spice").read_text()
    vdd = float(re.search(r"(?m)^\.param vdd=([0-9.]+)", header)[1])
    print(f"read {len(time)} points, vdd = {vdd:.3f}", flush=True)

    # find the output delay from the UI grid of the first clk250 edge
    launch = crossings(time, clk250, vdd / 2, True)[0]
    edges = np.sort(np.concatenate([crossings(time, q, vdd / 2, True), crossings(time, q, vdd / 2, False)]))
    edges = edges[edges > launch]
    offset = np.median((edges - launch) % UI)

    # sample q at the centre of every UI
    centres = launch + offset + UI / 2 + UI * np.arange(int((time[-1] - launch - offset) / UI))
    levels = np.interp(centres, time, q)
    sampled = (levels > vdd / 2).astype(int)

    # align the PRBS words and compare
    # The first word is left out because the tree's latches start from an unknown state.
    expected = prbs7(8 * WORDS)
    compared = slice(8 * SKIPPED_WORDS, 8 * WORDS)
    best = None
    for shift in range(0, 16):
        window = sampled[shift:shift + 8 * WORDS]
        if len(window) < 8 * WORDS:
            break
        errors = int(np.sum(window[compared] != expected[compared]))
        if best is None or errors < best[1]:
            best = (shift, errors)
    shift, errors = best
    latency = shift * UI + offset
    window = levels[shift:shift + 8 * WORDS][compared]
    ones = expected[compared] == 1

    # measure output edges at q
    rise = transition_times(time, q, 0.1 * vdd, 0.9 * vdd, True)
    fall = transition_times(time, q, 0.1 * vdd, 0.9 * vdd, False)

    print(f"latency = {latency * 1e12:.1f}   ps from the launching clk250 edge to d0 at q")
    print(f"rise_10_90 = {np.median(rise) * 1e12:.1f}   ps median, {rise.max() * 1e12:.1f} ps worst")
    print(f"fall_90_10 = {np.median(fall) * 1e12:.1f}   ps median, {fall.max() * 1e12:.1f} ps worst")
    print(f"low_max = {window[~ones].max():.3f}   V at the UI centres")
    print(f"high_min = {window[ones].min():.3f}   V at the UI centres")
    print(f"bits = {compared.stop - compared.start}")
    print(f"errors = {errors}")
    return 0 if errors == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
