#!/usr/bin/env python3
"""Logic flow: the byte's logic through the stock OpenROAD flow on ihp-sg13g2"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
REPORT_TCL = ROOT / "flow" / "report.tcl"
PLATFORM = "ihp-sg13g2"
DESIGN = "mulstro_logic"
STAGES = ["1_1_yosys_canonicalize", "1_2_yosys", "1_synth", "2_1_floorplan", "2_2_floorplan_macro", "2_3_floorplan_tapcell", "2_4_floorplan_pdn",
          "3_1_place_gp_skip_io", "3_2_place_iop", "3_3_place_gp", "3_4_place_resized", "3_5_place_dp",
          "4_1_cts", "5_1_grt", "5_2_route", "5_3_fillcell", "6_1_fill", "6_report"]


class FlowError(Exception):
    pass


def progress(text):
    print(f"flow: {text}", flush=True)


def folders(work):
    tail = Path(PLATFORM) / DESIGN / "base"
    return {name: work / name / tail for name in ("logs", "reports", "results", "objects")}


def make(work, targets, variables, threads, log):
    """Run the flow's make on some targets; every variable goes on the command line."""
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={threads}"]
    command += [f"{name}={value}" for name, value in variables.items()] + targets
    environment = dict(os.environ, TMPDIR="/tmp")
    start = time.monotonic()
    with open(log, "a") as stream:
        stream.write(" ".join(command) + "\n")
        stream.flush()
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment)
    progress(f"make {' '.join(targets)} took {time.monotonic() - start:.0f} s")
    if done.returncode:
        raise FlowError(f"make {' '.join(targets)} exited with {done.returncode}, see {log}")


def cell_areas(lef_text):
    """Area of every macro in a LEF, um^2."""
    areas = {}
    for name, width, height in re.findall(r"(?ms)^MACRO\s+(\S+).*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef_text):
        areas[name] = float(width) * float(height)
    return areas


def unbuffered_area(stat_text, areas):
    """Synthesised area without the buffers that placement removes, um^2."""
    total = 0.0
    counted = 0
    for count, name in re.findall(r"(?m)^\s*(\d+)\s+\S+\s+(sg13g2_\w+)\s*$", stat_text):
        if name not in areas:
            raise FlowError(f"synthesis used {name}, which the LEF lacks")
        counted += 1
        if not name.startswith("sg13g2_buf_"):
            total += int(count) * areas[name]
    if not counted:
        raise FlowError("the synthesis statistics list no cells")
    return total


def core_box(area, growth, utilisation, margin, row=3.78, site=0.48):
    """Square core for the placed area after repair and the clock tree, snapped to rows and sites."""
    side = math.sqrt(area * growth / utilisation)
    width = math.ceil(side / site) * site
    height = math.ceil(side / row) * row
    core = (margin, margin, margin + width, margin + height)
    die = (0.0, 0.0, 2 * margin + width, 2 * margin + height)
    return core, die


def stage_times(logs):
    """Wall and CPU seconds of each stage from the flow's own logs."""
    found = []
    for stage in STAGES:
        path = logs / f"{stage}.log"
        if not path.exists():
            continue
        text = path.read_text(errors="replace")
        match = re.search(r"Elapsed time: (?:(\d+):)?(\d+):([\d.]+)\[h:\]min:sec\. CPU time: user ([\d.]+) sys ([\d.]+)",
                          text)
        if not match:
            raise FlowError(f"{path.name} gives no elapsed and CPU time")
        hours, minutes, seconds, user, system = match.groups()
        wall = int(hours or 0) * 3600 + int(minutes) * 60 + float(seconds)
        found.append((stage, wall, float(user) + float(system)))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default="build/flow/run", help="run folder, emptied first")
    parser.add_argument("--tracks", choices=["platform", "custom"], default="custom")
    parser.add_argument("--threads", type=int, default=3)
    parser.add_argument("--utilisation", type=float, default=0.60, help="aimed at global routing")
    parser.add_argument("--growth", type=float, default=1.23, help="repair and clock tree over the unbuffered area")
    parser.add_argument("--margin", type=float, default=20.0, help="core to die edge, um")
    parser.add_argument("--stop-after", choices=["synth", "floorplan", "place", "cts", "grt", "route", "final"],
                        default="final")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE", help="another flow variable")
    args = parser.parse_args()

    if "FLOW_HOME" not in os.environ:
        raise FlowError("FLOW_HOME is not set")
    work = (ROOT / args.dir).resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    paths = folders(work)
    log = work / "make.log"
    variables = {"MULSTRO_TRACKS": args.tracks}
    for item in args.set:
        name, _, value = item.partition("=")
        variables[name] = value

    # synthesise and count cells
    progress(f"synthesis into {work}")
    make(work, ["synth"], variables, args.threads, log)
    stat = (paths["reports"] / "synth_stat.txt").read_text()
    lef = Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM / "lef" / "sg13g2_stdcell.lef"
    area = unbuffered_area(stat, cell_areas(lef.read_text()))
    cells = re.search(r"(?m)^\s*(\d+)\s+\S+\s+cells\s*$", stat)
    progress(f"synthesis: {cells[1] if cells else '?'} cells, {area:.0f} um2 without buffers")
    if args.stop_after == "synth":
        return

    # size the core, then run the rest
    core, die = core_box(area, args.growth, args.utilisation, args.margin)
    variables["CORE_AREA"] = " ".join(f"{value:.2f}" for value in core)
    variables["DIE_AREA"] = " ".join(f"{value:.2f}" for value in die)
    progress(f"core {core[2] - core[0]:.1f} x {core[3] - core[1]:.1f} um")
    targets = {"floorplan": ["floorplan"], "place": ["place"], "cts": ["cts"], "grt": ["grt"],
               "route": ["route"], "final": [str(paths["logs"] / "6_report.log")]}
    make(work, targets[args.stop_after], variables, args.threads, log)

    # slack at each corner on the routed layout
    if args.stop_after == "final":
        progress("timing at the slow and fast corners")
        environment = dict(os.environ, RESULTS=str(paths["results"]), OUT=str(work),
                           SDC=str(ROOT / "flow" / "mulstro_logic.sdc"),
                           PLATFORM_LIB=str(Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM / "lib"))
        with open(work / "report.log", "w") as stream:
            done = subprocess.run(["openroad", "-exit", "-no_init", "-threads", str(args.threads), str(REPORT_TCL)],
                                  stdout=stream, stderr=subprocess.STDOUT, env=environment, cwd=work)
        if done.returncode:
            raise FlowError(f"the timing report exited with {done.returncode}, see {work / 'report.log'}")

    # stage times
    lines = ["stage wall_s cpu_s"]
    for stage, wall, cpu in stage_times(paths["logs"]):
        lines.append(f"{stage} {wall:.1f} {cpu:.1f}")
    (work / "stages.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines), flush=True)


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
