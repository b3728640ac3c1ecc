"""Reference ladder tap sweep and code choice."""

import argparse
import os
import math
import re
import sys
import tempfile
from pathlib import Path

from mulstro import corner, spice

ROOT = Path(__file__).resolve().parent.parent
CODES = 64
BITS = 6
CELLS = ("vref_ladder", "vref_select")


class TapError(ValueError):
    pass


def check(voltages):
    """Return voltages as floats, or raise TapError unless they are 64 finite values rising with code."""
    if voltages is None or len(voltages) == 0:
        raise TapError("tap list is empty")
    if len(voltages) != CODES:
        raise TapError(f"tap list has {len(voltages)} entries, expected {CODES}")
    values = []
    for code, value in enumerate(voltages):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TapError(f"tap {code} is not a finite number: {value!r}")
        values.append(float(value))
    for code in range(1, CODES):
        if values[code] <= values[code - 1]:
            raise TapError(f"tap {code} ({values[code]:.6f} V) does not rise above tap {code - 1} "
                           f"({values[code - 1]:.6f} V)")
    return values


def step_mv(voltages):
    """Largest step between adjacent codes, in mV."""
    values = check(voltages)
    return 1e3 * max(values[code] - values[code - 1] for code in range(1, CODES))


def pick(voltages, target):
    """Code whose voltage lies nearest target; an exact tie goes to the lower code."""
    values = check(voltages)
    if isinstance(target, bool) or not isinstance(target, (int, float)) or not math.isfinite(target):
        raise TapError(f"target is not a finite number: {target!r}")
    return min(range(CODES), key=lambda code: (abs(values[code] - target), code))


def deck(header, netlists):
    """Ladder and one selector, the code swept over all 64 values by one DC sweep."""
    taps = " ".join(f"t{bit}" for bit in range(CODES - 1, -1, -1))
    codes = " ".join(f"c{bit}" for bit in range(BITS - 1, -1, -1))
    lines = ["* vref tap sweep", header.strip()]
    lines += [f".include {Path(path).resolve()}" for path in netlists]
    lines += [
        "vvddq vddq 0 {vddq}",
        "vvdd vdd 0 {vdd}",
        f"xladder {taps} vddq 0 vref_ladder",
        f"xselect {taps} {codes} vref vdd 0 vref_select",
        "* slicer input device as the load on vref",
        "xload 0 vref 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1",
        "",
        "* code bits at core levels, set from the swept code number",
        "* one warm-started sweep instead of 64 cold op runs: these take 150 Newton steps each",
        "* with gmin stepping at ff (26 s) and give the same voltages to 1 uV",
        "vsweep sweep 0 0",
    ]
    lines += [f"bcode{bit} c{bit} 0 v = {{vdd}} * (floor((v(sweep) + 0.5) / {2 ** bit})"
              f" - 2 * floor((v(sweep) + 0.5) / {2 ** (bit + 1)}))" for bit in range(BITS)]
    lines += [
        "",
        ".control",
        "dc vsweep 0 63 1",
        "let ladder = -i(vvddq)[0]",
        "let supply = -i(vvdd)[0]",
        'echo "ladder_current = $&ladder"',
        'echo "select_supply = $&supply"',
        "let code = 0",
        "while code < 64",
        "  let tap = v(vref)[code]",
        '  echo "vref_code $&code = $&tap"',
        "  let code = code + 1",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse(log):
    """The 64 selected voltages from the log, in code order."""
    found = {}
    for code, value in re.findall(r"(?m)^vref_code\s+([-+0-9.eE]+)\s*=\s*([-+0-9.eE]+)\s*$", log):
        found[int(round(float(code)))] = float(value)
    missing = [code for code in range(CODES) if code not in found]
    if missing:
        raise spice.SimulationError(f"no vref for codes {missing[:8]}{' ...' if len(missing) > 8 else ''}")
    return [found[code] for code in range(CODES)]


def taps(header: str, netlists: list[Path], folder: Path) -> list[float]:
    """Selected reference voltage at every code, from one ngspice run in folder."""
    log = spice.run(deck(header, netlists), folder)
    return parse(log)


def report(name, folder):
    # sweep one corner and print its figures
    netlists = [ROOT / "build" / "wrapped" / f"{cell}.spice" for cell in CELLS]
    for path in netlists:
        if not path.exists():
            raise FileNotFoundError(f"{path} is missing, run make wrapped")
    header = corner.header(name)
    log = spice.run(deck(header, netlists), folder / name)
    voltages = parse(log)
    figures = spice.measures(log)
    vddq = float(re.search(r"(?m)^\.param vddq=([-+0-9.eE]+)", header)[1])
    print(f"corner {name}")
    print(f"step_mv = {step_mv(voltages):.4f}")
    print(f"min_step_mv = {1e3 * min(b - a for a, b in zip(voltages, voltages[1:])):.4f}")
    print(f"tap0_v = {voltages[0]:.5f}")
    print(f"tap63_v = {voltages[-1]:.5f}")
    print(f"tap0_vddq = {voltages[0] / vddq:.5f}")
    print(f"tap63_vddq = {voltages[-1] / vddq:.5f}")
    print(f"ladder_current_ua = {1e6 * figures['ladder_current']:.2f}")
    print(f"select_supply_na = {1e9 * figures['select_supply']:.3f}")
    return voltages


def main():
    parser = argparse.ArgumentParser(description="sweep the reference taps at each corner")
    parser.add_argument("--corner", action="append", choices=["tt", "ss", "ff"])
    parser.add_argument("--dir", help="run folder, $SIGNOFF_DIR or a new temporary folder by default")
    args = parser.parse_args()
    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="vref_"))

    # run every corner asked for, tt ss ff by default
    for name in args.corner or ["tt", "ss", "ff"]:
        try:
            report(name, folder)
        except (spice.SimulationError, FileNotFoundError) as error:
            print(error, file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
