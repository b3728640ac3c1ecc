"""Reference code choice and tap checks."""

import math
import re

import pytest

from mulstro import spice, vref

STEP = 2.0 ** -7


def ramp():
    # exact binary fractions so that midpoints tie exactly
    return [0.5 + STEP * code for code in range(64)]


def test_pick_exact_tap():
    voltages = ramp()
    for code in (0, 1, 31, 32, 62, 63):
        assert vref.pick(voltages, voltages[code]) == code


def test_pick_nearest_either_side_of_midpoint():
    voltages = ramp()
    middle = (voltages[10] + voltages[11]) / 2
    assert vref.pick(voltages, middle + STEP / 100) == 11
    assert vref.pick(voltages, middle - STEP / 100) == 10


def test_pick_tie_goes_to_lower_code():
    voltages = ramp()
    assert vref.pick(voltages, (voltages[10] + voltages[11]) / 2) == 10
    assert vref.pick(voltages, (voltages[40] + voltages[41]) / 2) == 40


def test_pick_on_unequal_steps():
    # a wide step below code 20 moves the midpoint away from the plain average of codes
    voltages = ramp()
    voltages = voltages[:20] + [value + 4 * STEP for value in voltages[20:]]
    assert vref.pick(voltages, voltages[19] + 2.6 * STEP) == 20
    assert vref.pick(voltages, voltages[19] + 2.4 * STEP) == 19


def test_pick_clamps_outside_range():
    voltages = ramp()
    assert vref.pick(voltages, 0.0) == 0
    assert vref.pick(voltages, 5.0) == 63


def test_step_mv_scale():
    voltages = [0.6 + 0.0072 * code for code in range(64)]
    assert vref.step_mv(voltages) == pytest.approx(7.2, abs=1e-9)


@pytest.mark.parametrize("where", [3, 60])
def test_step_mv_finds_the_largest_step_anywhere(where):
    voltages = [0.6 + 0.007 * code for code in range(64)]
    voltages = voltages[:where] + [value + 0.002 for value in voltages[where:]]
    assert vref.step_mv(voltages) == pytest.approx(9.0, abs=1e-9)


@pytest.mark.parametrize("voltages, words", [
    ([], "empty"),
    (None, "empty"),
    ([0.6 + 0.007 * code for code in range(63)], "63 entries"),
    ([0.6 + 0.007 * code for code in range(65)], "65 entries"),
    ([0.6] * 64, "does not rise"),
    ([0.6 + 0.007 * code for code in range(64)][::-1], "does not rise"),
    ([0.6 + 0.007 * code for code in range(63)] + [math.nan], "not a finite number"),
    ([0.6 + 0.007 * code for code in range(63)] + ["1.05"], "not a finite number"),
    ([0.6 + 0.007 * code for code in range(63)] + [None], "not a finite number"),
])
def test_garbled_taps_raise(voltages, words):
    with pytest.raises(vref.TapError, match=words):
        vref.pick(voltages, 0.8)
    with pytest.raises(vref.TapError, match=words):
        vref.step_mv(voltages)


def test_swapped_taps_raise():
    voltages = ramp()
    voltages[30], voltages[31] = voltages[31], voltages[30]
    with pytest.raises(vref.TapError, match="tap 31"):
        vref.pick(voltages, 0.8)


def test_bad_target_raises():
    with pytest.raises(vref.TapError, match="target"):
        vref.pick(ramp(), math.nan)


def log_of(voltages):
    return "\n".join(f"vref_code {code} = {value:.6f}" for code, value in enumerate(voltages))


def test_parse_reads_every_code_in_order():
    voltages = [0.6 + 0.007 * code for code in range(64)]
    text = log_of(voltages).split("\n")
    assert vref.parse("\n".join(reversed(text))) == pytest.approx(voltages, abs=1e-9)


def test_parse_missing_code_raises():
    text = log_of([0.6 + 0.007 * code for code in range(64)]).replace("vref_code 17 = ", "vref_code 17 - ")
    with pytest.raises(spice.SimulationError, match="17"):
        vref.parse(text)


def test_deck_sets_each_code_bit():
    # evaluate the bench's code sources as Python for every code
    text = vref.deck("* no corner", [])
    sources = dict(re.findall(r"(?m)^bcode(\d) c\d 0 v = \{vdd\} \* (.*)$", text))
    assert sorted(sources) == [str(bit) for bit in range(6)]
    for code in range(64):
        for bit, expression in sources.items():
            value = eval(expression.replace("v(sweep)", str(code)), {"floor": math.floor})
            assert value == (code >> int(bit)) & 1, (code, bit)
    assert re.search(r"(?m)^xselect( t\d+){64} c5 c4 c3 c2 c1 c0 vref vdd 0 vref_select$", text)
