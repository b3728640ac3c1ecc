#!/usr/bin/env python3
"""ZQ calibration bench"""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from mulstro import spice  # noqa: E402

BITS = 7
CODES = 2 ** BITS
TOP = CODES - 1
BENCH_OHM = 240.0
FORCE_OHM = 120.0
NODE_SHARES = (0.42, 0.5, 0.58)
TRIP_SPAN = 0.08
TRIP_STEPS = 8
CHECK_CODES = (0, 64, TOP)
CHECK_TOLERANCE = 2e-3
SPICE_LEVELS = ["spice/zq_comparator.sp", "spice/driver.sp"]
LOGIC = ["rtl/zq_cal.sv", "benches/zq/zq_cal_tb.sv"]
SWEEP_TIMEOUT = 600
LOGIC_TIMEOUT = 120
STATES = ((0, 0), (0, 1), (1, 0), (1, 1))


class ZQError(RuntimeError):
    pass


def supply(header, name):
    found = re.search(rf"(?mi)^\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", header)
    if not found:
        raise ZQError(f"corner header sets no .param {name}")
    return float(found[1])


def bus(prefix):
    return " ".join(f"{prefix}{bit}" for bit in range(BITS - 1, -1, -1))


def levels(code, high):
    if not 0 <= code <= TOP:
        raise ZQError(f"code {code} is outside 0 to {TOP}")
    return [high if code >> bit & 1 else 0.0 for bit in range(BITS - 1, -1, -1)]


def deck(title, includes, body, control):
    lines = [f"* {title}"] + [f".include {Path(path).resolve()}" for path in includes]
    lines += [body.rstrip(), ".control", "set num_threads=1", control.rstrip(), ".endc", ".end", ""]
    return "\n".join(lines)


def number(value):
    return f"{value:.6g}"


# replica and comparator sweep

def sweep_body(vddq, resistor=True):
    """ZQ pad with its replica, the pull-down replica node, and the comparator on both."""
    codes = "\n".join(f"vc{bit} c{bit} 0 0" for bit in range(BITS - 1, -1, -1))
    clock = f"vclock clock_source 0 pulse(0 {{vdd}} 0.3n 50p 50p 3.95n 8n)\nrclock clock_source cal_clk 50\n"
    pad = (f"xreplica zq enpu {bus('c')} vddq 0 pu_leg\n"
           "xesdup vddq zq 0 diodevdd_2kv\nxesddown vddq zq 0 diodevss_2kv\n"
           "xwirezq zq 0 cparasitic C=10f\n"
           + (f"rzq zq 0 {BENCH_OHM}\n" if resistor else "")
           + "rforcezq zq forcezq 1e12\nvforcezq forcezq 0 0\n")
    node = (f"xcopy copypad enpu {bus('c')} vddq 0 pu_leg\nvcopy node copypad 0\n"
            f"xpulldown pdpad enpd {bus('c')} 0 pd_leg\nvpulldown node pdpad 0\n"
            "xwirenode node 0 cparasitic C=5f\n"
            f"rforcenode node forcenode 1e-3\nvforcenode forcenode 0 {number(vddq / 2)}\n")
    return ("vq vddq 0 {vddq}\nvd vdd 0 {vdd}\n" + codes + "\n"
            "venpu enpu 0 0\nvenpd enpd 0 {vddq}\nvselect select 0 0\nvswap swap 0 0\n" + clock
            + "* ZQ pad: pull-up replica, clamps, off-chip resistor\n" + pad
            + "* pull-down replica against a copy of the pull-up\n" + node
            + "xcomparator zq node select cal_clk swap above vdd vddq 0 zq_comparator\n"
            "* 30 um to the logic's synchroniser\nxwireabove above 0 cparasitic C=3f\n")


def code_loop(inner, vddq):
    """Nested foreach over the code sources, most significant outermost, so codes run 0 to 127."""
    lines = []
    for depth, bit in enumerate(range(BITS - 1, -1, -1)):
        lines.append("  " * depth + f"foreach b{bit} 0 1")
        lines.append("  " * depth + f"  let level = $b{bit} * {number(vddq)}")
        lines.append("  " * depth + f"  alter vc{bit} dc = $&level")
    lines += ["  " * BITS + line for line in inner]
    lines += ["  " * depth + "end" for depth in range(BITS - 1, -1, -1)]
    return lines


def set_code(code, vddq):
    return [f"alter vc{bit} dc = {number(level)}" for bit, level in zip(range(BITS - 1, -1, -1), levels(code, vddq))]


def trip_search(select, swap, vddq, vdd):
    """Bisect the comparator's trip, sense minus reference, with the sense node forced through 120 ohm."""
    force = "vforcenode" if select else "vforcezq"
    lines = [f"alter vselect dc = {number(select * vdd)}", f"alter vswap dc = {number(swap * vdd)}"]

    def decide(offset, name):
        return [f"let level = {offset} + $reference", f"alter {force} dc = $&level", "tran 0.1n 4.2n 0 0.25n",
                f"let {name} = v(above)[length(v(above)) - 1]", f"set {name} = $&{name}", "destroy all"]

    lines += [f"set low = {-TRIP_SPAN}", f"set high = {TRIP_SPAN}",
              f"repeat {TRIP_STEPS}", "  let middle = ($low + $high) / 2", "  set middle = $&middle"]
    lines += ["  " + line for line in decide("$middle", "decision")]
    # swap low: a high decision means the sense node is above the trip
    high, low = ("high", "low") if not swap else ("low", "high")
    lines += [f"  if $decision > {number(vdd / 2)}", f"    set {high} = $middle", "  else",
              f"    set {low} = $middle", "  end", "end", f"echo trip {select} {swap} $low $high"]
    return lines


def sweep_control(vddq, vdd, resistor=True):
    volts = [share * vddq for share in NODE_SHARES]
    step = volts[1] - volts[0]
    lines = ["op", "let reference = v(xcomparator.ref)",
             "set reference = $&reference", "echo reference $reference", "destroy all"]

    # pad voltage and replica currents at every code
    lines += code_loop([
        f"dc vforcenode {number(volts[0])} {number(volts[-1] + step / 2)} {number(step)}",
        "let pad = v(zq)", "let node_volts = v(node)", "let copy_amps = i(vcopy)", "let pulldown_amps = i(vpulldown)",
        "echo point " + " ".join(f"$b{bit}" for bit in range(BITS - 1, -1, -1))
        + " pad $&pad node $&node_volts copy $&copy_amps pulldown $&pulldown_amps",
        "destroy all"], vddq)

    # pull-down replica node left to itself, at a few codes
    lines += ["alter rforcenode = 1e12"]
    for code in CHECK_CODES:
        lines += set_code(code, vddq) + ["op", "let node_volts = v(node)", f"echo check {code} $&node_volts", "destroy all"]

    # comparator trip in each input state, replicas off and resistor open
    lines += [f"alter venpu dc = {number(vddq)}", "alter venpd dc = 0", "alter rforcezq = " + number(FORCE_OHM),
              "alter rforcenode = " + number(FORCE_OHM)]
    if resistor:
        lines += ["alter rzq = 1e12"]
    for select, swap in STATES:
        lines += trip_search(select, swap, vddq, vdd)
    return "\n".join(lines)


def floats(fields, name):
    try:
        return [float(value) for value in fields]
    except ValueError:
        raise ZQError(f"garbled {name} line: {' '.join(fields)}") from None


def parse_sweep(log):
    """Tables from the sweep log: reference, pad volts per code, replica currents, checks and trips."""
    reference = None
    points = {}
    checks = {}
    trips = {}
    width = len(NODE_SHARES)
    for line in log.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "reference" and len(fields) == 2:
            reference = floats(fields[1:], "reference")[0]
        elif fields[0] == "point":
            if len(fields) != 1 + BITS + 4 + 4 * width or fields[1 + BITS] != "pad":
                raise ZQError(f"garbled point line: {line.strip()}")
            bits = floats(fields[1:1 + BITS], "point")
            code = sum(1 << (BITS - 1 - index) for index, bit in enumerate(bits) if bit > 0.5)
            rest = fields[1 + BITS:]
            pad = floats(rest[1:1 + width], "point")
            node = floats(rest[2 + width:2 + 2 * width], "point")
            copy = floats(rest[3 + 2 * width:3 + 3 * width], "point")
            pulldown = floats(rest[4 + 3 * width:4 + 4 * width], "point")
            if [rest[0], rest[1 + width], rest[2 + 2 * width], rest[3 + 3 * width]] != ["pad", "node", "copy", "pulldown"]:
                raise ZQError(f"garbled point line: {line.strip()}")
            points[code] = (pad[0], node, copy, pulldown)
        elif fields[0] == "check" and len(fields) == 3:
            checks[int(fields[1])] = floats(fields[2:], "check")[0]
        elif fields[0] == "trip" and len(fields) == 5:
            low, high = floats(fields[3:], "trip")
            if low <= -TRIP_SPAN or high >= TRIP_SPAN or high <= low:
                raise ZQError(f"comparator with select {fields[1]} swap {fields[2]} found no trip within "
                              f"+/-{TRIP_SPAN * 1e3:.0f} mV (bracket {low:.4g} to {high:.4g} V)")
            trips[(int(fields[1]), int(fields[2]))] = (low + high) / 2
    if reference is None:
        raise ZQError("sweep printed no reference voltage")
    if sorted(points) != list(range(CODES)):
        raise ZQError(f"sweep printed {len(points)} of {CODES} codes")
    if sorted(checks) != sorted(CHECK_CODES):
        raise ZQError(f"sweep printed {len(checks)} of {len(CHECK_CODES)} node checks")
    if sorted(trips) != sorted(STATES):
        raise ZQError(f"sweep printed {len(trips)} of {len(STATES)} comparator trips")
    return {"reference": reference, "points": points, "checks": checks, "trips": trips}


def crossing(node, copy, pulldown):
    """Voltage at which the copy's current into the node equals the pull-down's current out of it.

    node holds the forced node voltages; copy and pulldown the currents of the two ammeters, which
    read current from the node into each leg (negative for the copy, which sources current).
    """
    node, copy, pulldown = (np.asarray(values, dtype=float) for values in (node, copy, pulldown))
    if node.ndim != 1 or node.size < 2 or copy.shape != node.shape or pulldown.shape != node.shape \
            or np.any(np.diff(node) <= 0):
        raise ZQError("crossing needs matching, rising node voltages")
    excess = -copy - pulldown
    if np.any(np.diff(excess) >= 0):
        raise ZQError("replica currents do not fall with the node voltage")
    # extrapolate from the end segments where the node lies beyond the forced span
    if excess[0] <= 0:
        index = 0
    elif excess[-1] >= 0:
        index = node.size - 2
    else:
        index = int(np.nonzero(excess <= 0)[0][0]) - 1
    slope = (excess[index + 1] - excess[index]) / (node[index + 1] - node[index])
    return float(node[index] - excess[index] / slope)


def tables(sweep):
    """Pad volts per pull-up code and node volts per (pull-up code, pull-down code)."""
    points = sweep["points"]
    pullup = [points[code][0] for code in range(CODES)]
    pulldown = [[crossing(points[pd][1], points[pu][2], points[pd][3]) for pd in range(CODES)] for pu in range(CODES)]
    return pullup, pulldown


def check_nodes(sweep, pulldown):
    """The node solved from the tables must match the node left to itself at a few codes."""
    worst = 0.0
    for code, volts in sweep["checks"].items():
        worst = max(worst, abs(pulldown[code][code] - volts))
    if worst > CHECK_TOLERANCE:
        raise ZQError(f"replica node from the tables misses the direct solution by {worst * 1e3:.2f} mV")
    return worst


# the logic's search

def write_tables(path, sweep, pullup, pulldown):
    """Integers in microvolts, in the order the test bench reads them."""
    values = [sweep["reference"]] + [sweep["trips"][state] for state in STATES] + list(pullup)
    values += [volts for row in pulldown for volts in row]
    Path(path).write_text("\n".join(str(int(round(value * 1e6))) for value in values) + "\n")


def parse_logic(log):
    found = dict(re.findall(r"(?m)^(logic_\w+) = (-?\d+)\s*$", log))
    names = ["logic_cycles", "logic_unknown", "logic_error", "logic_pu_code", "logic_pd_code"]
    missing = [name for name in names if name not in found]
    if missing:
        raise ZQError(f"logic bench printed no {', '.join(missing)}")
    return {name[len('logic_'):]: int(found[name]) for name in names}


def run_logic(table_path, folder):
    folder = Path(folder)
    program = folder / "zq_cal.vvp"
    sources = [str(ROOT / path) for path in LOGIC]
    try:
        subprocess.run(["iverilog", "-g2012", "-o", str(program), "-s", "zq_cal_tb"] + sources,
                       check=True, capture_output=True, text=True, timeout=LOGIC_TIMEOUT)
        done = subprocess.run(["vvp", "-n", str(program), f"+tables={Path(table_path).resolve()}"], cwd=folder,
                              capture_output=True, text=True, timeout=LOGIC_TIMEOUT)
    except subprocess.CalledProcessError as error:
        raise ZQError(f"iverilog failed: {error.stderr.strip()}") from None
    except subprocess.TimeoutExpired:
        raise ZQError(f"logic bench ran past {LOGIC_TIMEOUT} s") from None
    log = done.stdout + done.stderr
    (folder / "logic.log").write_text(log)
    if done.returncode or re.search(r"(?m)^(FATAL|ERROR)", log):
        raise ZQError(f"logic bench failed: {log.strip().splitlines()[-1] if log.strip() else done.returncode}")
    return parse_logic(log)


# driver at the chosen codes

def driver_body(pu_code, pd_code, vddq):
    codes = "\n".join(
        [f"vpu{bit} pu{bit} 0 {number(level)}" for bit, level in zip(range(BITS - 1, -1, -1), levels(pu_code, vddq))]
        + [f"vpd{bit} pd{bit} 0 {number(level)}" for bit, level in zip(range(BITS - 1, -1, -1), levels(pd_code, vddq))])
    return ("vq vddq 0 {vddq}\nvd vdd 0 {vdd}\n" + codes + "\n"
            "vdata data 0 0\nvdrive drive_en 0 0\nvodt odt_en 0 0\n"
            "vpad pad 0 {vddq/2}\n"
            f"xdriver pad data drive_en odt_en {bus('pu')} {bus('pd')} vdd vddq 0 driver\n")


MODES = (("pulldown_ohm", 0, 1, 1), ("pullup_ohm", 1, 1, 1), ("termination_ohm", 0, 0, 1))


def driver_control(vdd):
    lines = []
    for name, data, drive, odt in MODES:
        lines += [f"alter vdata dc = {number(data * vdd)}", f"alter vdrive dc = {number(drive * vdd)}",
                  f"alter vodt dc = {number(odt * vdd)}", "op",
                  "let pad_volts = v(pad)", "let pad_amps = i(vpad)", f"echo mode {name} $&pad_volts $&pad_amps",
                  "destroy all"]
    return "\n".join(lines)


def parse_driver(log):
    """Impedance of each mode, V/I at the pad. The pull-down sinks current from the pad source,
    the pull-up and termination source it, so each mode's current must have its own sign."""
    ohms = {}
    for fields in (line.split() for line in log.splitlines()):
        if len(fields) == 4 and fields[0] == "mode":
            volts, amps = floats(fields[2:], "mode")
            ohms[fields[1]] = (volts, amps)
    missing = [name for name, *_ in MODES if name not in ohms]
    if missing:
        raise ZQError(f"driver run printed no {', '.join(missing)}")
    result = {}
    for name, *_ in MODES:
        volts, amps = ohms[name]
        # ngspice gives a source's current from its positive node through it: negative where the pad sinks
        sinking = name == "pulldown_ohm"
        if volts <= 0 or amps == 0 or (amps < 0) != sinking:
            raise ZQError(f"{name}: pad at {volts:.4g} V with {amps:.4g} A flows the wrong way")
        result[name] = volts / abs(amps)
    return result


# one run

def calibrate(header_path, netlist_path, folder, resistor=True):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(header_path).read_text()
    vddq, vdd = supply(header, "vddq"), supply(header, "vdd")
    includes = [header_path, netlist_path] + [ROOT / level for level in SPICE_LEVELS]

    # replica tables and comparator trips
    print("zq: replica sweep and comparator trips", flush=True)
    text = deck("zq replica sweep", includes, sweep_body(vddq, resistor), sweep_control(vddq, vdd, resistor))
    sweep = parse_sweep(spice.run(text, folder / "sweep", timeout=SWEEP_TIMEOUT))
    pullup, pulldown = tables(sweep)
    worst = check_nodes(sweep, pulldown)

    # the logic's search on those tables
    print("zq: logic search in Icarus", flush=True)
    table_path = folder / "tables.txt"
    write_tables(table_path, sweep, pullup, pulldown)
    logic = run_logic(table_path, folder)
    figures = {"reference_v": sweep["reference"], "node_check_mv": worst * 1e3,
               **{f"trip_select{select}_swap{swap}_mv": sweep["trips"][(select, swap)] * 1e3 for select, swap in STATES},
               "logic_cycles": logic["cycles"], "logic_unknown": logic["unknown"], "zq_error": logic["error"],
               "pu_code": logic["pu_code"], "pd_code": logic["pd_code"],
               "pu_code_margin": min(logic["pu_code"], TOP - logic["pu_code"]),
               "pd_code_margin": min(logic["pd_code"], TOP - logic["pd_code"])}
    if logic["error"]:
        return figures

    # the driver at the codes the logic chose
    print("zq: driver impedance at the chosen codes", flush=True)
    text = deck("zq driver check", includes, driver_body(logic["pu_code"], logic["pd_code"], vddq), driver_control(vdd))
    figures.update(parse_driver(spice.run(text, folder / "driver", timeout=SWEEP_TIMEOUT)))
    return figures


def hand_netlist(folder):
    """Every wrapped leaf netlist in one file, for runs outside signoff."""
    path = Path(folder) / "cells.spice"
    parts = sorted((ROOT / "build" / "wrapped").glob("*.spice"))
    if not parts:
        raise ZQError("build/wrapped holds no netlists: run make wrapped first")
    path.write_text("".join(part.read_text() for part in parts))
    return path


def main():
    parser = argparse.ArgumentParser(description="ZQ calibration through the logic, on transistor tables")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--header", help="corner header to use instead of build/corner/CORNER.spice")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR, else build/zq/CORNER)")
    parser.add_argument("--no-resistor", action="store_true", help="leave the ZQ pad with no 240 ohm resistor")
    args = parser.parse_args()

    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "zq" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        # corner header and leaf cells: signoff's, or the build's when run by hand
        header = Path(args.header or os.environ.get("SIGNOFF_HEADER") or ROOT / "build" / "corner" / f"{args.corner}.spice")
        netlist = Path(os.environ["SIGNOFF_NETLIST"]) if "SIGNOFF_NETLIST" in os.environ else hand_netlist(folder)
        figures = calibrate(header, netlist, folder, resistor=not args.no_resistor)
    except (spice.SimulationError, ZQError, OSError) as error:
        print(f"zq failed: {error}", file=sys.stderr)
        return 1

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = used.ru_utime + used.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)
    if figures["zq_error"] or figures["logic_unknown"]:
        print("zq failed: the logic set its error flag or left an output unknown", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
