#!/usr/bin/env python3
"""Logic bench: Icarus reset test and the self-checking bench around the receiver model"""

import argparse
import json
import os
import resource
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
ICARUS_NOTE = "sorry: constant selects in always_* processes"


class ToolError(Exception):
    pass


def sources():
    found = sorted((ROOT / "rtl").glob("*.sv"))
    names = {path.stem for path in found}
    for needed in ("mulstro_logic", "zq_cal", "vref_search"):
        if needed not in names:
            raise ToolError(f"rtl/{needed}.sv is missing")
    return found


def run(command, folder, timeout):
    """Run a tool, fail on a non-zero exit, and pass on its output without Icarus's notes."""
    print("running:", " ".join(str(part) for part in command), flush=True)
    done = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True, text=True,
                          timeout=timeout)
    lines = [line for line in (done.stdout + done.stderr).splitlines() if ICARUS_NOTE not in line]
    if done.returncode:
        print("\n".join(lines[-40:]))
        raise ToolError(f"{command[0]} exited with {done.returncode}")
    return lines


def reset_test(folder):
    """Outputs after reset in Icarus; the count of unknown bits is the figure."""
    binary = folder / "reset.vvp"
    run(["iverilog", "-g2012", "-o", binary, "-s", "tb_reset", HERE / "tb_reset.sv", *sources()], folder, 300)
    lines = run(["vvp", "-n", binary], folder, 300)
    value = None
    for line in lines:
        print(line)
        if line.startswith("reset_unknown_outputs = "):
            value = int(line.split("=")[1])
    if value is None:
        raise ToolError("the reset test printed no reset_unknown_outputs")
    return value


def bench(folder, stand_in):
    """Build the testbench shell with the RTL and run the cocotb bench in Icarus."""
    from cocotb_tools.runner import get_runner

    results = folder / "logic_results.json"
    if results.exists():
        results.unlink()
    runner = get_runner("icarus")
    runner.build(sources=[HERE / "tb_logic.sv", *sources()], hdl_toplevel="tb_logic",
                 build_dir=folder / "sim", timescale=("1ps", "1ps"), always=True,
                 build_args=["-g2012"], log_file=folder / "build.log")
    env = {"MULSTRO_LOGIC_RESULTS": str(results), "COCOTB_RANDOM_SEED": "1", "PYTHONPATH": os.pathsep.join([str(ROOT), str(HERE)])}
    if stand_in:
        env["MULSTRO_LOGIC_STANDIN"] = "1"
    if os.environ.get("MULSTRO_LOGIC_DEBUG"):
        env["MULSTRO_LOGIC_DEBUG"] = "1"
    xml = runner.test(hdl_toplevel="tb_logic", test_module="test_logic", test_dir=HERE,
                      build_dir=folder / "sim", extra_env=env, log_file=folder / "bench.log",
                      results_xml=str(folder / "results.xml"))
    log = (folder / "bench.log").read_text(errors="replace")
    for line in log.splitlines():
        if " check " in line or "receiver:" in line or "codes" in line:
            print(line.split("  ", 1)[-1].strip())
    if not results.exists():
        raise ToolError("the cocotb bench wrote no results; see bench.log")
    tree = ElementTree.parse(xml)
    broken = [case for case in tree.iter("testcase")
              if case.find("error") is not None or case.find("failure") is not None]
    if broken or not list(tree.iter("testcase")):
        raise ToolError("the cocotb test raised an error; see bench.log")
    return json.loads(results.read_text())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")))
    parser.add_argument("--stand-in", action="store_true",
                        help="use benches/logic/standin.py instead of mulstro.model (development, and runs that read no DQ bit)")
    args = parser.parse_args()
    folder = args.dir.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()
    try:
        unknown = reset_test(folder)
        found = bench(folder, args.stand_in)
    except (ToolError, subprocess.TimeoutExpired, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"receiver: {found['source']}")
    print(f"first deskew used {found['settle_ui']} UI of training pattern")
    print(f"CPU time {used.ru_utime + used.ru_stime:.1f} s, wall time {time.time() - started:.1f} s")
    for name in found["listed_misses"]:
        print(f"listed miss, not counted as a failure: {name}")
    print(f"failures = {found['failures']}")
    print(f"listed_misses = {len(found['listed_misses'])}")
    print(f"checks = {found['checks']}")
    print(f"missing_zq_flagged = {found['missing_zq_flagged']}")
    print(f"reset_unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
