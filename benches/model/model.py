#!/usr/bin/env python3
"""Lane model bench"""

import argparse
import json
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from mulstro import channel, spice  # noqa: E402
from mulstro.model import blocks, figures, parameters  # noqa: E402


def setting(name, fallback):
    return os.environ.get(f"SIGNOFF_{name.upper()}", fallback)


def corners():
    text = (ROOT / "signoff" / "mulstro.limits.toml").read_text()
    return {corner["name"]: corner for corner in tomllib.loads(text)["corner"]}


def report(text):
    print(text, file=sys.stderr, flush=True)


def cpu_seconds():
    now = os.times()
    return now.user + now.system + now.children_user + now.children_system


def logic_latency(folder):
    """Worst time from a word's last deser4 output change to the clk125 edge that puts it on dfi_rddata."""
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "read_latency.vvp"
    sources = [ROOT / "benches" / "model" / "read_latency_tb.sv", ROOT / "rtl" / "mulstro_read_path.sv"]
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in sources],
                           capture_output=True, text=True)
    if built.returncode:
        raise ValueError(f"iverilog failed: {built.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    (folder / "read_latency.log").write_text(ran.stdout + ran.stderr)
    found = dict(re.findall(r"(?m)^(logic_latency_worst_ps|failures) = (\d+)$", ran.stdout))
    if ran.returncode or len(found) != 2:
        raise ValueError(f"the read latency test bench gave no result (exit {ran.returncode})")
    if int(found["failures"]):
        raise ValueError(f"the read latency test bench failed at {found['failures']} phases")
    return int(found["logic_latency_worst_ps"]) * 1e-12


def main():
    parser = argparse.ArgumentParser(description="Mulstro lane model at one corner")
    parser.add_argument("--corner", default=setting("corner", "tt"))
    channel.add_options(parser)
    args = parser.parse_args()
    channel.configure(args.trace_mm, args.package_nh)
    if args.corner not in corners():
        print(f"model failed: no corner {args.corner}", file=sys.stderr)
        return 1
    folder = Path(setting("dir", ROOT / "build" / "model" / args.corner)).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start = time.time()

    # take signoff's header and cells, or the build's
    header = Path(setting("header", ROOT / "build" / "corner" / f"{args.corner}.spice"))
    try:
        netlist = Path(os.environ["SIGNOFF_NETLIST"]) if "SIGNOFF_NETLIST" in os.environ \
            else blocks.hand_netlist(folder)
        if not header.exists() or not netlist.exists():
            raise FileNotFoundError(f"missing {header if not header.exists() else netlist}")

        # run the blocks, then the model and its training
        report(f"model: block runs at {args.corner} in {folder}")
        values = parameters.generate(args.corner, header, netlist, folder / "blocks", log=report)
        parameters.save(values, folder / "parameters.json")
        start_logic = cpu_seconds()
        logic_s = logic_latency(folder / "logic")
        values["runs"]["cpu_s"]["read_latency_rtl"] = round(cpu_seconds() - start_logic, 1)
        report(f"read path: {logic_s * 1e9:.3f} ns from the last deser4 change to dfi_rddata, worst phase")
        start_model = cpu_seconds()
        result, detail = figures.run(values, log=report, logic_latency_s=logic_s)
        values["runs"]["cpu_s"]["model"] = round(cpu_seconds() - start_model, 1)
    except (spice.SimulationError, parameters.ParameterError, ValueError, FileNotFoundError,
            subprocess.SubprocessError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1

    # keep the latency parts and margins
    (folder / "detail.json").write_text(json.dumps({
        "latency_parts_s": detail["latency_parts"], "block_cpu_s": values["runs"]["cpu_s"],
        "margins": [{key: value for key, value in item.items() if key != "rate"} for item in detail["margins"]],
    }, indent=1, default=float) + "\n")

    # print the figures, codes and assumptions
    for block, seconds in values["runs"]["cpu_s"].items():
        result[f"cpu_s_{block}"] = float(seconds)
    result["read_latency_logic_ns"] = logic_s * 1e9
    result["cpu_s"] = cpu_seconds()
    result["wall_s"] = time.time() - start
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
