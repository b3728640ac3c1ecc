"""Delay bench measurement checks"""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

_PATH = Path(__file__).resolve().parent.parent / "benches" / "delay" / "delay.py"
_SPEC = importlib.util.spec_from_file_location("delay_bench", _PATH)
bench = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(bench)

VDD = 1.2
EDGE = 40e-12


def square(times, rising_first, stop, points=20):
    """Piecewise-linear wave with an edge centred on each time, alternating from rising_first."""
    t, v = [0.0], [0.0 if rising_first else VDD]
    level = v[0]
    for when in times:
        new = VDD - level
        t += [when - EDGE / 2, when + EDGE / 2]
        v += [level, new]
        level = new
    t.append(stop)
    v.append(level)
    grid = np.linspace(0.0, stop, points * len(times) + 2)
    grid = np.union1d(grid, t)
    return grid, np.interp(grid, t, v)


def strobe_pair(delays_rise, delays_fall, period=1e-9, start=0.5e-9):
    """Input strobe and an inverting output whose edges lag by the given rising and falling delays."""
    inputs, outputs = [], []
    for cycle, (rise, fall) in enumerate(zip(delays_rise, delays_fall)):
        up = start + cycle * period
        inputs += [up, up + period / 2]
        outputs += [up + rise, up + period / 2 + fall]
    stop = inputs[-1] + 5e-9
    t_in, v_in = square(inputs, True, stop)
    t_out, v_out = square(outputs, False, stop)
    grid = np.union1d(t_in, t_out)
    return grid, np.interp(grid, t_in, v_in), np.interp(grid, t_out, v_out)


def staircase(negative_at=None):
    """10 ps per fine code, coarse steps of 80 ps, so each boundary adds 10 ps unless made negative."""
    delays = {}
    for code in range(32):
        delays[code] = 500e-12 + (code // 8) * 80e-12 + (code % 8) * 10e-12
    if negative_at is not None:
        for code in range(negative_at + 1, 32):
            delays[code] -= 12e-12
    return delays


def test_edges_known_delays():
    rise = [300e-12, 310e-12, 2300e-12]
    fall = [340e-12, 350e-12, 2340e-12]
    t, source, output = strobe_pair(rise, fall)
    inputs, rising, delays = bench.edge_delays(t, source, output, VDD / 2)
    print("edge delays (ps)", np.round(delays * 1e12, 2), rising)
    assert list(rising) == [True, False] * 3
    assert delays[0::2] == pytest.approx(rise, abs=0.2e-12)
    assert delays[1::2] == pytest.approx(fall, abs=0.2e-12)


def test_edges_lost_or_wrong_way():
    t, source, output = strobe_pair([300e-12] * 3, [300e-12] * 3)

    # a runt that crosses the level twice adds two output edges
    runt = output.copy()
    window = (t > 2.0e-9) & (t < 2.1e-9)
    runt[window] = VDD - runt[window]
    with pytest.raises(ValueError):
        bench.edge_delays(t, source, runt, VDD / 2)

    # a non-inverting output is the wrong way round
    with pytest.raises(ValueError, match="wrong way"):
        bench.edge_delays(t, source, VDD - output, VDD / 2)

    # missing, short or garbled waves
    with pytest.raises(ValueError):
        bench.edge_delays(t, source, output[:-3], VDD / 2)
    broken = output.copy()
    broken[10] = math.nan
    with pytest.raises(ValueError, match="non-finite"):
        bench.edge_delays(t, source, broken, VDD / 2)
    with pytest.raises(ValueError, match="no edge"):
        bench.edge_delays(t, source, np.full_like(output, VDD), VDD / 2)


def test_code_windows():
    plan, halves = bench.schedule(range(6, 10))
    print("plan", plan, halves)
    assert [code for code, _ in plan] == [6, 7, 8, 9]
    assert plan[2][1] - plan[1][1] == bench.HOLD_FINE
    assert plan[3][1] - plan[2][1] == bench.HOLD_HALF

    # each edge takes the delay of the code in force when it leaves, rising 5 ps later than falling
    per_code = {6: 400e-12, 7: 410e-12, 8: 425e-12, 9: 433e-12}
    changes = [bench.change_time(half) for _, half in plan]
    inputs, rising, delays = [], [], []
    cycle = 0
    while True:
        for offset, up in ((0.0, True), (bench.PERIOD / 2, False)):
            when = bench.START + cycle * bench.PERIOD + offset
            guess = when + 420e-12
            code = [code for (code, _), change in zip(plan, changes) if change <= guess][-1]
            inputs.append(when)
            rising.append(up)
            delays.append(per_code[code] + (5e-12 if up else 0.0))
        cycle += 1
        if bench.START + cycle * bench.PERIOD > bench.change_time(halves):
            break
    found = bench.code_delays(inputs, rising, delays, plan, halves)
    print("found (ps)", {code: (round(r * 1e12, 1), round(f * 1e12, 1)) for code, (r, f) in found.items()})
    for code, value in per_code.items():
        assert found[code][0] == pytest.approx(value + 5e-12)
        assert found[code][1] == pytest.approx(value)

    # a code with no edge in its window fails
    with pytest.raises(ValueError, match="edges in its window"):
        bench.code_delays(inputs[:10], rising[:10], delays[:10], plan, halves)


def test_staircase_with_negative_boundary():
    delays = staircase(negative_at=15)
    figures = bench.summary(delays)
    print("figures", {key: value for key, value in figures.items() if key not in ("boundaries", "shares")})
    assert figures["boundary_negative"] == 1
    assert figures["boundaries"][15] == pytest.approx(-2.0)
    assert figures["min_step_ps"] == pytest.approx(-2.0)
    assert figures["min_step_code"] == 15
    assert figures["step_ps"] == pytest.approx(10.0)
    assert figures["range_ps"] == pytest.approx((delays[31] - delays[0]) * 1e12)
    assert figures["boundary_count"] == 3

    # fine range 70 ps over a coarse step of 80 ps, and 70 over 68 where the boundary is negative
    assert figures["shares"][0] == pytest.approx(70 / 80)
    assert figures["shares"][8] == pytest.approx(70 / 68)
    assert figures["share_max"] == pytest.approx(70 / 68)
    assert figures["share_min"] == pytest.approx(70 / 80)

    clean = bench.summary(staircase())
    assert clean["boundary_negative"] == 0
    assert clean["min_step_ps"] == pytest.approx(10.0)


@pytest.mark.parametrize("where", [2, 27])
def test_worst_step_in_either_order(where):
    delays = staircase()
    for code in range(where + 1, 32):
        delays[code] += 14e-12
    figures = bench.summary(delays)
    assert figures["step_ps"] == pytest.approx(24.0)
    assert figures["step_code"] == where

    # the least step likewise, early or late in the line
    delays = staircase()
    for code in range(where + 1, 32):
        delays[code] -= 7e-12
    figures = bench.summary(delays)
    assert figures["min_step_ps"] == pytest.approx(3.0)
    assert figures["min_step_code"] == where


def test_summary_rejects_bad_input():
    with pytest.raises(ValueError):
        bench.summary({})
    with pytest.raises(ValueError, match="contiguous"):
        bench.summary({0: 1e-10, 1: 2e-10, 3: 3e-10})
    with pytest.raises(ValueError, match="finite"):
        bench.summary({0: 1e-10, 1: math.nan})
    with pytest.raises(ValueError):
        bench.summary({0: 1e-10})
    with pytest.raises(ValueError, match="not one step"):
        bench.schedule([3, 5])
    with pytest.raises(ValueError):
        bench.schedule([])


def test_supply_from_header():
    assert bench.supply("* corner\n.param vdd=1.14\n") == pytest.approx(1.14)
    with pytest.raises(ValueError):
        bench.supply("* corner without a supply\n")
