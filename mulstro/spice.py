"""Batch ngspice runs with the kit's start-up file."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class SimulationError(RuntimeError):
    pass


def environment(folder):
    """Environment for ngspice in folder, keeping the one signoff set up where there is one."""
    env = dict(os.environ, PDK="ihp-sg13g2", OPENBLAS_NUM_THREADS="1")
    if "SPICE_USERINIT_DIR" not in os.environ:
        root = os.environ.get("PDK_ROOT", "/opt/pdk")
        lines = ["set num_threads=1", "set ng_nomodcheck"]
        lines += [f"osdi {root}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}" for name in OSDI]
        (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")
        env["SPICE_USERINIT_DIR"] = str(Path(folder).resolve())
    return env


def run(deck, folder, timeout=3600):
    """Run deck (text) in folder and return the log. Raise on any ngspice error or time-out."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "deck.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment(folder),
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran past {timeout} s in {folder}") from None
    log = done.stdout + done.stderr
    (folder / "deck.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|error:|simulation\(s\) aborted|Timestep too small|"
                        r"no such vector|failed!|Unable to open", line)]
    if done.returncode or bad:
        raise SimulationError(f"ngspice failed in {folder}: {(bad or [f'exit {done.returncode}'])[0].strip()}")
    return log


def measures(log):
    """name = value lines that ngspice printed."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)", log):
        found[name.lower()] = float(value)
    return found


def main():
    parser = argparse.ArgumentParser(description="run one ngspice deck in its own folder")
    parser.add_argument("deck")
    parser.add_argument("--dir", required=True)
    args = parser.parse_args()

    # copy the deck and run it where its results stay
    folder = Path(args.dir)
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(args.deck).read_text().replace("$ROOT", str(Path(__file__).resolve().parent.parent))
    try:
        log = run(text, folder)
    except SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    print(log)
    return 0


if __name__ == "__main__":
    sys.exit(main())
