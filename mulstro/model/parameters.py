"""Lane model parameters"""

import argparse
import re
import json
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
DATA = Path(__file__).resolve().parent / "data"
FORMAT = 1
CODES = 256
TAPS = 64

# random jitter and noise the model assumes, stated with every figure it prints
JITTER_S = 1e-12
NOISE_V = 2e-3

# Supply-induced jitter, a bounded term beside the random ones. It assumes 10 mV peak of noise on
# the receiver's supplies, faster than retraining follows, and takes the strobe path's delay
# change per volt at ss and the sampling code 40 (strobe bench at code 40, 1.674 ns at 1.14 V and
# 1.742 ns at 1.12 V), the slowest corner's, for every corner.
SUPPLY_NOISE_V = 10e-3
SUPPLY_DELAY_S_PER_V = (1.7416e-9 - 1.6743e-9) / 0.02
SUPPLY_JITTER_S = SUPPLY_NOISE_V * SUPPLY_DELAY_S_PER_V
SUPPLY_SOURCE = "10 mV peak of supply noise times the strobe path's 3.4 ps/mV at ss"

SCALARS = {
    "corner": str, "vdd": float, "vddq": float, "ui_s": float,
    "high_v": float, "low_v": float, "step_s": float, "pad_delay_s": float, "dq_minus_dqs_s": float,
    "pad_to_strobe_s": float, "duty_true": float, "duty_complement": float, "odd_lag_s": float,
    "slicer_sampling_s": float, "slicer_aperture_s": float, "slicer_offset_v": float,
    "slicer_clock_to_q_s": float, "deser_delay_s": float, "pu_code": int, "pd_code": int,
}
RESPONSES = ["fall_v", "rise_v", "nb1_fall_v", "nb1_rise_v", "nb2_fall_v", "nb2_rise_v"]


class ParameterError(ValueError):
    pass


def _finite(name, value, kind):
    if kind is str:
        if not isinstance(value, str) or not value:
            raise ParameterError(f"{name} must be a non-empty string, got {value!r}")
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{name} must be a finite number, got {value!r}")
    if kind is int and int(value) != value:
        raise ParameterError(f"{name} must be an integer, got {value!r}")
    return kind(value)


def _series(name, values, length=None, rising=False):
    if not isinstance(values, (list, tuple, np.ndarray)):
        raise ParameterError(f"{name} must be a list of numbers, got {type(values).__name__}")
    array = np.asarray([_finite(f"{name}[{n}]", value, float) for n, value in enumerate(values)])
    if array.size < 2:
        raise ParameterError(f"{name} holds {array.size} values")
    if length is not None and array.size != length:
        raise ParameterError(f"{name} holds {array.size} values, expected {length}")
    if rising and np.any(np.diff(array) <= 0):
        raise ParameterError(f"{name} must rise with code")
    return array


def check(raw):
    """Parameters as a dict of floats and NumPy arrays, or ParameterError for anything missing or garbled."""
    if not isinstance(raw, dict):
        raise ParameterError("parameters must be a JSON object")
    if raw.get("format") != FORMAT:
        raise ParameterError(f"parameter format {raw.get('format')!r} is not {FORMAT}")
    missing = [name for name in list(SCALARS) + RESPONSES + ["delay_s", "vref_v", "runs"] if name not in raw]
    if missing:
        raise ParameterError(f"parameters miss {', '.join(missing)}")
    out = {"format": FORMAT, "runs": raw["runs"]}
    for name, kind in SCALARS.items():
        out[name] = _finite(name, raw[name], kind)
    for name in RESPONSES:
        out[name] = _series(name, raw[name])
    lengths = {out[name].size for name in RESPONSES}
    if len(lengths) != 1:
        raise ParameterError(f"edge responses differ in length: {sorted(lengths)}")
    out["delay_s"] = _series("delay_s", raw["delay_s"], CODES, rising=True)
    out["vref_v"] = _series("vref_v", raw["vref_v"], TAPS, rising=True)

    # check the physical sense
    if not out["high_v"] > out["low_v"]:
        raise ParameterError(f"high_v {out['high_v']} must lie above low_v {out['low_v']}")
    for name in ("duty_true", "duty_complement"):
        if not 0.3 < out[name] < 0.7:
            raise ParameterError(f"{name} {out[name]} is not a duty cycle near one half")
    if not 0.3 * out["ui_s"] < out["odd_lag_s"] < 1.7 * out["ui_s"]:
        raise ParameterError(f"odd_lag_s {out['odd_lag_s']} does not put the odd edge near one UI after the even edge")
    for name in ("ui_s", "step_s", "slicer_aperture_s", "slicer_clock_to_q_s", "deser_delay_s"):
        if out[name] <= 0:
            raise ParameterError(f"{name} must be positive, got {out[name]}")
    return out


def load(name="tt"):
    """Parameters of a corner from the committed file, or from a path."""
    path = Path(name) if str(name).endswith(".json") else DATA / f"{name}.json"
    if not path.exists():
        raise ParameterError(f"no parameter file {path}")
    try:
        raw = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not JSON: {error}") from None
    return check(raw)


def save(parameters, path):
    """Write parameters as JSON, arrays as lists rounded to 0.01 mV and 0.01 fs."""
    def plain(value):
        if isinstance(value, np.ndarray):
            return [round(float(x), 17 if abs(x) < 1e-6 else 6) for x in value]
        if isinstance(value, (np.floating, np.integer)):
            return value.item()
        return value
    text = json.dumps({name: plain(value) for name, value in parameters.items()}, indent=1)
    Path(path).write_text(text + "\n")


def generate(corner_name, header_path, netlist_path, folder, strobe_code=0, log=print,
             calibration=None, taps=None, path=None, measured=None):
    """Run the block runs at a corner and return checked parameters.

    A bench that has already run a block at the same corner can pass its result instead:
    calibration (the zq bench's calibrate), taps (the vref bench's taps), path
    (mulstro.model.strobe.measure) or measured (delay in seconds by code, at least codes 0 to 8 and 255).
    """
    from benches.vref import vref
    from benches.zq import zq
    from mulstro.model import blocks, strobe

    header = Path(header_path).read_text()
    folder = Path(folder)
    netlist = Path(netlist_path)
    cpu = {}

    def timed(step, function, *args):
        start = time.time()
        children = os.times()
        value = function(*args)
        done = os.times()
        cpu[step] = round(done.children_user + done.children_system - children.children_user - children.children_system
                          + done.user + done.system - children.user - children.system, 1)
        log(f"{step}: {cpu[step]:.1f} CPU s, {time.time() - start:.1f} s")
        return value

    # find the driver codes and reference taps
    if calibration is None:
        calibration = timed("zq", zq.calibrate, Path(header_path), netlist, folder / "zq")
        if calibration["zq_error"]:
            raise ParameterError("ZQ calibration set its error flag")
    if taps is None:
        taps = timed("vref", vref.taps, header, [netlist], folder / "vref")

    # measure the edge responses and crosstalk
    centre = sum(taps) / len(taps)
    edges = timed("responses", blocks.responses, header, netlist, folder / "responses",
                  calibration["pu_code"], calibration["pd_code"], centre)
    middle = (edges["high_v"] + edges["low_v"]) / 2

    # measure the slicer and deser4 at mid level
    slicer = timed("slicer", blocks.slicer, header, netlist, folder / "slicer", middle)
    retime = timed("deser4", blocks.deser, header, netlist, folder / "deser4", middle)

    # measure the strobe path and delay line
    if path is None:
        path = timed("strobe", strobe.measure, Path(header_path), netlist, folder / "strobe",
                     blocks.supply(header, "vdd"), strobe_code)
    sweep_source = "passed in"
    if measured is None:
        measured, sweep_source = timed("delay", blocks.delay_sweep, header, [netlist] + blocks.delay_levels(),
                                       folder / "delay")
    table = blocks.delay_table(measured)

    raw = {
        "format": FORMAT, "corner": corner_name,
        "vdd": blocks.supply(header, "vdd"), "vddq": blocks.supply(header, "vddq"), "ui_s": blocks.UI,
        "high_v": edges["high_v"], "low_v": edges["low_v"], "step_s": edges["step_s"],
        "pad_delay_s": edges["pad_delay_s"], "dq_minus_dqs_s": edges["dq_minus_dqs_s"],
        "pad_to_strobe_s": path["pad_to_strobe_s"], "duty_true": path["duty_true"],
        "duty_complement": path["duty_complement"], "odd_lag_s": strobe.odd_lag(path),
        "slicer_sampling_s": slicer["sampling_s"], "slicer_aperture_s": slicer["aperture_s"],
        "slicer_offset_v": slicer["offset_v"], "slicer_clock_to_q_s": slicer["clock_to_q_s"],
        "deser_delay_s": retime["deser_delay_s"],
        "pu_code": calibration["pu_code"], "pd_code": calibration["pd_code"],
        "delay_s": np.asarray(table), "vref_v": np.asarray(taps),
        "runs": {"corner": corner_name, "kind": netlist_kind(netlist),
                 "strobe": path.get("source", "benches/strobe/strobe.py"), "delay": sweep_source,
                 "delay_codes": sorted(measured), "cpu_s": cpu},
    }
    for name in RESPONSES:
        raw[name] = edges[name]
    return check(raw)


def netlist_kind(netlist):
    """Name the cells that the block runs took from an extracted layout."""
    extracted = re.findall(r"^\* (\w+), extracted by Magic", Path(netlist).read_text(), re.MULTILINE)
    if not extracted:
        return "schematic"
    return "schematic with " + " and ".join(sorted(set(extracted))) + " extracted"


def main():
    parser = argparse.ArgumentParser(description="write the lane model's parameters from block runs at a corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None, help="run folder")
    parser.add_argument("--out", default=None, help="parameter file (default the committed one of the corner)")
    args = parser.parse_args()
    from mulstro.model import blocks
    folder = Path(args.dir or f"/tmp/model_parameters_{args.corner}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = ROOT / "build" / "corner" / f"{args.corner}.spice"
    netlist = Path(os.environ["SIGNOFF_NETLIST"]) if "SIGNOFF_NETLIST" in os.environ else blocks.hand_netlist(folder)
    try:
        parameters = generate(args.corner, header, netlist, folder)
    except Exception as error:
        print(f"parameters failed: {error}", file=sys.stderr)
        return 1
    out = Path(args.out) if args.out else DATA / f"{args.corner}.json"
    save(parameters, out)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
