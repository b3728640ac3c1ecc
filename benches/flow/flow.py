#!/usr/bin/env python3
"""Flow bench: the logic through the stock OpenROAD flow, then its routing and slack figures"""

import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from mulstro import flow_report  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", help="run folder, emptied first (default: $SIGNOFF_DIR/flow or build/flow/bench)")
    parser.add_argument("--threads", type=int, default=3)
    args = parser.parse_args()
    folder = Path(args.dir) if args.dir else Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")) / "bench"
    folder = folder.resolve()

    # run the whole flow afresh, so no earlier run's reports are read
    command = [sys.executable, str(ROOT / "scripts" / "flow.py"), "--dir", str(folder), "--threads", str(args.threads)]
    print("running:", " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT)
    if done.returncode:
        print(f"flow bench failed: the flow exited with {done.returncode}", file=sys.stderr)
        return 1

    try:
        found = flow_report.figures(folder)
    except flow_report.ReportError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    found["cpu_s"] = used.ru_utime + used.ru_stime
    for name, value in found.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
