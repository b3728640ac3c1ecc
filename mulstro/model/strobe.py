"""Strobe path figures for the model"""

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "strobe" / "strobe.py"
PERIOD = 1e-9


def bench():
    if not BENCH.exists():
        raise FileNotFoundError(f"{BENCH} is missing, so the strobe path cannot be measured")
    spec = importlib.util.spec_from_file_location("strobe_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


CYCLES = 4


def short_bench():
    """The strobe bench with four strobe cycles and its operating point found by source stepping.

    Four cycles are the fewest from which the bench takes the settled lag, both duty cycles and
    one reset of each slicer. Gmin stepping took about 75 of the deck's 125 CPU s at tt.
    Without gmin stepping the operating point failed at the ESD diodes at ff, and 1 TΩ from
    every node to ground, as in the lane's decks, converged it.
    """
    module = bench()
    if not hasattr(module, "CYCLES") or not hasattr(module, "deck"):
        raise ValueError("the strobe bench no longer has CYCLES and deck")
    module.CYCLES = CYCLES
    full_deck = module.deck

    def deck(*args, **kwargs):
        text = full_deck(*args, **kwargs)
        if "\n.options " not in text:
            raise ValueError("the strobe bench's deck has no .options line")
        return text.replace("\n.options ", "\n.options gminsteps=0 rshunt=1e12 ", 1)

    module.deck = deck
    return module


def measure(header_path, netlist_path, folder, vdd, code=0):
    """Pad-to-strobe delay, duty cycles and the odd slicer's clock edge after the even one's."""
    found = short_bench().measure(Path(header_path), Path(netlist_path), Path(folder), vdd, code)
    for name in ("pad_to_strobe_s", "duty_true", "duty_complement", "phase_skew_s"):
        if name not in found:
            raise ValueError(f"the strobe bench returned no {name}")
    if not found.get("slicers_reset", False):
        raise ValueError("the strobe bench reports that the slicers do not reset")

    return {**found, "odd_lag_s": odd_lag(found), "source": "benches/strobe/strobe.py"}


def odd_lag(found):
    """The odd slicer's clock edge (the complement rising) after the true phase's rising edge."""
    for name in ("duty_complement", "phase_skew_s"):
        if name not in found:
            raise ValueError(f"the strobe figures hold no {name}")
    return found["phase_skew_s"] + (1 - found["duty_complement"]) * PERIOD
