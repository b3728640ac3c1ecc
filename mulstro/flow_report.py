"""Figures from the logic flow's reports"""

import json
import re
from pathlib import Path


class ReportError(Exception):
    pass


GROUP_LINE = re.compile(r"^(\S.*?)\s+(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")


def worst_slack(text, name="report"):
    """Worst slack of an OpenSTA 'report_checks -format slack_only' report, over every path group."""
    lines = [line.rstrip() for line in text.splitlines() if line.strip()]
    if not lines or not re.match(r"^Group\s+Slack$", lines[0]):
        raise ReportError(f"{name} has no slack table")
    if len(lines) < 3 or not re.fullmatch(r"-+", lines[1]):
        raise ReportError(f"{name} lists no path group")
    slacks = []
    for line in lines[2:]:
        match = GROUP_LINE.match(line)
        if not match:
            raise ReportError(f"{name} has an unread line: {line!r}")
        slacks.append(float(match[2]))
    return min(slacks)


def route_violations(metrics_text, name="route metrics"):
    """Violations left by the detailed router, from the flow's metrics of the routing step."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise ReportError(f"{name} is not JSON: {error}") from error
    key = "detailedroute__route__drc_errors"
    if not isinstance(metrics, dict) or key not in metrics:
        raise ReportError(f"{name} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ReportError(f"{name} gives {key} = {value!r}")
    return value


def derate_pct(sdc_text, name="constraints"):
    """Smallest on-chip variation derate of an SDC in percent, over cell and net delays, clock and data, early
    and late."""
    kinds = ("cell_delay", "net_delay")
    paths = ("clock", "data")
    found = {}
    for line in sdc_text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        sides = [side for side in ("early", "late") if f"-{side}" in words]
        numbers = [word for word in words[1:] if re.fullmatch(r"\d+(?:\.\d+)?", word)]
        if len(sides) != 1 or len(numbers) != 1:
            raise ReportError(f"{name} has an unread derate: {line.strip()!r}")
        side, value = sides[0], float(numbers[0])
        for kind in [kind for kind in kinds if f"-{kind}" in words] or kinds:
            for path in [path for path in paths if f"-{path}" in words] or paths:
                key = (side, kind, path)
                # keep the weakest derate that any line sets
                value_kept = found.get(key, value)
                found[key] = min(value_kept, value) if side == "late" else max(value_kept, value)
    margins = []
    for side in ("early", "late"):
        for kind in kinds:
            for path in paths:
                if (side, kind, path) not in found:
                    raise ReportError(f"{name} sets no {side} derate on {path} {kind.replace('_', ' ')}s")
                value = found[(side, kind, path)]
                margins.append(1.0 - value if side == "early" else value - 1.0)
    return 100.0 * min(margins)


def figures(run):
    """Every figure of one finished run folder of scripts/flow.py."""
    run = Path(run)
    base = Path("ihp-sg13g2") / "mulstro_logic" / "base"

    def read(path):
        if not path.exists():
            raise ReportError(f"{path} is missing")
        return path.read_text(errors="replace")

    found = {"route_violations": route_violations(read(run / "logs" / base / "5_2_route.json"), "5_2_route.json"),
             "derate_pct": derate_pct(read(run / "results" / base / "6_final.sdc"), "6_final.sdc")}
    for corner in ("slow", "fast"):
        for check in ("setup", "hold"):
            path = run / f"slack_{check}_{corner}.txt"
            found[f"{check}_slack_{corner}_ns"] = worst_slack(read(path), path.name)
    return found
