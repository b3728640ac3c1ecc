"""ZQ calibration of the driver legs"""

import argparse
import re
import sys
from pathlib import Path

from mulstro import spice

ROOT = Path(__file__).resolve().parent.parent
BITS = 7
TOP = 2 ** BITS - 1
BENCH_OHM = 240.0


class ZQError(RuntimeError):
    pass


def supply(header, name="vddq"):
    found = re.search(rf"(?mi)^\.param\s+{name}\s*=\s*([-+0-9.eE]+)", header)
    if not found:
        raise ZQError(f"corner header sets no .param {name}")
    return float(found[1])


def pick(points, half, rising):
    """First code, counting up, at which the replica node is at or past half.

    points holds (code, volts) for every code. rising is True where a higher code
    lifts the node (pull-up against the bench resistor) and False where it lowers it.
    """
    points = sorted(points)
    if len(points) != TOP + 1:
        raise ZQError(f"sweep holds {len(points)} codes, not {TOP + 1}")

    def past(volts):
        return volts >= half if rising else volts <= half

    if past(points[0][1]):
        raise ZQError(f"replica is already past VDDQ/2 at code 0 ({points[0][1]:.4f} V against {half:.4f} V)")
    for code, volts in points:
        if past(volts):
            return code
    raise ZQError(f"replica never crosses VDDQ/2 from code 0 to {TOP} "
                  f"(last {points[-1][1]:.4f} V against {half:.4f} V)")


def levels(code, high):
    return [high if code >> bit & 1 else 0.0 for bit in range(BITS - 1, -1, -1)]


def nets(prefix):
    return " ".join(f"{prefix}{bit}" for bit in range(BITS - 1, -1, -1))


def deck(title, header, netlists, body, control):
    lines = [f"* {title}", header.rstrip()]
    lines += [f".include {Path(path).resolve()}" for path in netlists]
    lines += [body.rstrip(), ".control", control.rstrip(), ".endc", ".end", ""]
    return "\n".join(lines)


def sweep_control(node, high):
    """Nested foreach over the seven code sources, most significant outermost, so codes run 0 to 127."""
    lines = []
    for depth, bit in enumerate(range(BITS - 1, -1, -1)):
        lines.append("  " * depth + f"foreach b{bit} 0 {high}")
        lines.append("  " * depth + f"  alter vc{bit} dc = $b{bit}")
    inner = "  " * BITS
    lines += [inner + "op", inner + f"let level = v({node})",
              inner + "echo point " + " ".join(f"$b{bit}" for bit in range(BITS - 1, -1, -1)) + " $&level",
              inner + "destroy all"]
    lines += ["  " * depth + "end" for depth in range(BITS - 1, -1, -1)]
    return "\n".join(lines)


def sweep_points(log, high):
    points = []
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == BITS + 2 and fields[0] == "point":
            bits = [float(value) > high / 2 for value in fields[1:BITS + 1]]
            code = sum(1 << (BITS - 1 - index) for index, bit in enumerate(bits) if bit)
            points.append((code, float(fields[-1])))
    return points


def search(title, header, netlists, folder, body, node, rising):
    vddq = supply(header)
    sources = "\n".join(f"vc{bit} c{bit} 0 0" for bit in range(BITS - 1, -1, -1))
    text = deck(title, header, netlists, "vq vddq 0 {vddq}\n" + sources + "\n" + body,
                sweep_control(node, vddq))
    points = sweep_points(spice.run(text, folder), vddq)
    return pick(points, vddq / 2, rising), points


def search_pullup(header, netlists, folder):
    body = ("vpu pu_n 0 0\n"
            f"xleg zq pu_n {nets('c')} vddq 0 pu_leg\n"
            "* off-chip calibration resistor\n"
            f"rzq zq 0 {BENCH_OHM}\n")
    return search("zq pull-up search", header, netlists, folder, body, "zq", True)


def search_pulldown(header, netlists, folder, pu_code):
    vddq = supply(header)
    held = "\n".join(f"vh{bit} h{bit} 0 {level}"
                     for bit, level in zip(range(BITS - 1, -1, -1), levels(pu_code, vddq)))
    body = (held + "\nvpu pu_n 0 0\nvpd pd 0 {vddq}\n"
            f"xcopy zq pu_n {nets('h')} vddq 0 pu_leg\n"
            f"xleg zq pd {nets('c')} 0 pd_leg\n")
    return search("zq pull-down search", header, netlists, folder, body, "zq", False)


def leg_body(kind, name, code, vddq):
    """One leg with its pad held at VDDQ/2 by its own source, named v<name>."""
    sources = "\n".join(f"v{name}c{bit} {name}c{bit} 0 {level}"
                        for bit, level in zip(range(BITS - 1, -1, -1), levels(code, vddq)))
    if kind == "pd":
        leg = f"x{name} {name}p {name}g {nets(name + 'c')} 0 pd_leg\nv{name}g {name}g 0 {{vddq}}"
    else:
        leg = f"x{name} {name}p {name}g {nets(name + 'c')} vddq 0 pu_leg\nv{name}g {name}g 0 0"
    return f"{sources}\n{leg}\nv{name} {name}p 0 {{vddq/2}}\n"


def leg_control(names):
    lines = ["op"]
    for name in names:
        lines.append(f"let ohm_{name} = v(vhalf) / abs(i(v{name}))")
        lines.append(f"echo leg {name} $&ohm_{name}")
    return "\n".join(lines)


def leg_ohms(log):
    return {fields[1]: float(fields[2]) for fields in (line.split() for line in log.splitlines())
            if len(fields) == 3 and fields[0] == "leg"}


def reach(header, netlists, folder):
    """pd and pu leg resistance at codes 0 and 127, pad at VDDQ/2."""
    vddq = supply(header)
    legs = {"pdlow": ("pd", 0), "pdtop": ("pd", TOP), "pulow": ("pu", 0), "putop": ("pu", TOP)}
    body = "vq vddq 0 {vddq}\nvhalf vhalf 0 {vddq/2}\n"
    body += "".join(leg_body(kind, name, code, vddq) for name, (kind, code) in legs.items())
    ohms = leg_ohms(spice.run(deck("zq leg reach", header, netlists, body, leg_control(legs)), Path(folder)))
    if set(ohms) != set(legs):
        raise ZQError(f"reach run printed {len(ohms)} of {len(legs)} legs in {folder}")
    return {"pd_ohm_code0": ohms["pdlow"], "pd_ohm_code127": ohms["pdtop"],
            "pu_ohm_code0": ohms["pulow"], "pu_ohm_code127": ohms["putop"]}


def driver_body(pu_code, pd_code, vddq):
    codes = "\n".join(
        [f"vpu{bit} pu{bit} 0 {level}" for bit, level in zip(range(BITS - 1, -1, -1), levels(pu_code, vddq))]
        + [f"vpd{bit} pd{bit} 0 {level}" for bit, level in zip(range(BITS - 1, -1, -1), levels(pd_code, vddq))])
    return ("vq vddq 0 {vddq}\nvd vdd 0 {vdd}\nvhalf vhalf 0 {vddq/2}\n" + codes + "\n"
            "vdata data 0 0\nvdrive drive_en 0 0\nvodt odt_en 0 0\n"
            "vpad pad 0 {vddq/2}\n"
            f"xdriver pad data drive_en odt_en {nets('pu')} {nets('pd')} vdd vddq 0 driver\n")


def driver_control(vdd, neighbours):
    modes = [("pulldown_ohm", 0, 1, 1), ("pullup_ohm", 1, 1, 1), ("termination_ohm", 0, 0, 1)]
    lines = []
    for name, data, drive, odt in modes:
        lines += [f"alter vdata dc = {data * vdd}", f"alter vdrive dc = {drive * vdd}",
                  f"alter vodt dc = {odt * vdd}", "op",
                  "let ohm = v(vhalf) / abs(i(vpad))", f"echo mode {name} $&ohm"]
    return "\n".join(lines + leg_control(neighbours).splitlines()[1:])


def neighbour_legs(kind, code):
    return {f"{kind}{step}": (kind, code + offset)
            for step, offset in (("below", -1), ("at", 0), ("above", 1)) if 0 <= code + offset <= TOP}


def step_ohm(ohms, kind):
    at = ohms[f"{kind}at"]
    return max(abs(ohms[name] - at) for name in (f"{kind}below", f"{kind}above") if name in ohms)


def calibrate(header: str, netlists: list[Path], folder: Path) -> dict:
    """Pick the pull-up and pull-down codes and measure the driver at them."""
    folder = Path(folder)
    vddq, vdd = supply(header), supply(header, "vdd")

    # set the pull-up replica against the bench resistor
    pu_code, _ = search_pullup(header, netlists, folder / "pullup")

    # set the pull-down replica against a copy of the pull-up
    pd_code, _ = search_pulldown(header, netlists, folder / "pulldown", pu_code)

    # measure the driver and the leg steps at the picked codes
    legs = {**neighbour_legs("pu", pu_code), **neighbour_legs("pd", pd_code)}
    body = driver_body(pu_code, pd_code, vddq)
    body += "".join(leg_body(kind, name, code, vddq) for name, (kind, code) in legs.items())
    log = spice.run(deck("zq driver check", header, netlists, body, driver_control(vdd, legs)), folder / "driver")
    modes = {fields[1]: float(fields[2]) for fields in (line.split() for line in log.splitlines())
             if len(fields) == 3 and fields[0] == "mode"}
    ohms = leg_ohms(log)
    if len(modes) != 3 or len(ohms) != len(legs):
        raise ZQError(f"driver check printed {len(modes)} modes and {len(ohms)} legs in {folder / 'driver'}")

    return {"pu_code": pu_code, "pd_code": pd_code, **modes,
            "pu_end_distance": min(pu_code, TOP - pu_code), "pd_end_distance": min(pd_code, TOP - pd_code),
            "pu_leg_ohm": ohms["puat"], "pd_leg_ohm": ohms["pdat"],
            "pu_step_ohm": step_ohm(ohms, "pu"), "pd_step_ohm": step_ohm(ohms, "pd")}


def leaf_netlists():
    return [ROOT / "build" / "wrapped" / f"{cell}.spice" for cell in ("predriver", "pd_leg", "pu_leg")] + \
        [ROOT / "spice" / "driver.sp"]


def main():
    parser = argparse.ArgumentParser(description="ZQ reach and calibration at the corners")
    parser.add_argument("--corner", action="append", choices=["tt", "ss", "ff"])
    parser.add_argument("--dir", default="/tmp/run_zq")
    args = parser.parse_args()

    # run reach and calibration at every corner asked for
    for corner in args.corner or ["tt", "ss", "ff"]:
        print(f"* corner {corner}", flush=True)
        header = (ROOT / "build" / "corner" / f"{corner}.spice").read_text()
        folder = Path(args.dir) / corner
        figures = {**reach(header, leaf_netlists(), folder / "reach"),
                   **calibrate(header, leaf_netlists(), folder)}
        for name, value in figures.items():
            print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
