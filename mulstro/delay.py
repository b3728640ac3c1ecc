"""Delay versus code of the strobe delay line, kept for its callers"""

import importlib.util
import sys
from pathlib import Path

_PATH = Path(__file__).resolve().parent.parent / "benches" / "delay" / "delay.py"
_SPEC = importlib.util.spec_from_file_location("mulstro_delay_bench", _PATH)
_BENCH = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(_BENCH)

sweep = _BENCH.sweep
supply = _BENCH.supply
initial = _BENCH.initial
netlists = _BENCH.netlists
summary = _BENCH.summary
main = _BENCH.main

if __name__ == "__main__":
    sys.exit(main())
