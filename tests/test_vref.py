"""Reference bench measurement code"""

import importlib.util
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from mulstro import channel, spice

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("vref_bench", ROOT / "benches" / "vref" / "vref.py")
vref = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(vref)

STEP = 2.0 ** -7


def ramp():
    # exact binary fractions so that midpoints tie exactly
    return [0.5 + STEP * code for code in range(64)]


def evaluate(expression, sweep):
    return eval(expression.replace("v(sweep)", str(sweep)), {"floor": math.floor, "abs": abs})


# tap table checks and code choice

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


# single-tree sweep kept for the lane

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
    text = vref.deck("* no corner", [])
    sources = dict(re.findall(r"(?m)^bcode(\d) c\d 0 v = \{vdd\} \* (.*)$", text))
    assert sorted(sources) == [str(bit) for bit in range(6)]
    for code in range(64):
        for bit, expression in sources.items():
            assert evaluate(expression, code) == (code >> int(bit)) & 1, (code, bit)
    assert re.search(r"(?m)^xselect( t\d+){64} c5 c4 c3 c2 c1 c0 vref vdd 0 vref_select$", text)


# tap sweep of both selectors

def test_gray_code_known_values():
    assert [vref.gray(number) for number in range(8)] == [0, 1, 3, 2, 6, 7, 5, 4]
    assert vref.gray(63) == 32
    assert sorted(vref.gray(number) for number in range(64)) == list(range(64))


def test_taps_deck_walks_gray_codes_and_probes_code_32_last():
    text = vref.taps_deck("hdr.spice", "cells.spice")
    sources = dict(re.findall(r"(?m)^bcode(\d) c\d 0 v = \{vdd\} \* (.*)$", text))
    probe = re.search(r"(?m)^bprobea vrefa 0 i = ([0-9.e-]+) \* (.*)$", text)
    assert sorted(sources) == [str(bit) for bit in range(6)] and probe
    for point in range(65):
        code = sum(evaluate(sources[str(bit)], point) << bit for bit in range(6))
        assert code == (vref.gray(point) if point < 64 else 32), point
        assert evaluate(probe[2], point) == (1 if point == 64 else 0), point
    assert re.search(r"(?m)^xsela( t\d+){64} c5 c4 c3 c2 c1 c0 vrefa vdd 0 vref_select$", text)
    assert re.search(r"(?m)^xselb( t\d+){64} c5 c4 c3 c2 c1 c0 vrefb vdd 0 vref_select$", text)


def taps_log(table_a, table_b, probe_shift_a, probe_shift_b):
    lines = [f"tap_point {point} {table_a[vref.gray(point)]:.7f} {table_b[vref.gray(point)]:.7f}"
             for point in range(64)]
    lines.append(f"tap_point 64 {table_a[32] - probe_shift_a:.7f} {table_b[32] - probe_shift_b:.7f}")
    return "\n".join(lines[::-1])


def test_parse_taps_puts_codes_in_order_and_gives_resistance():
    table_a = [0.62 + 0.0072 * code for code in range(64)]
    table_b = [0.63 + 0.0070 * code for code in range(64)]
    result = vref.parse_taps(taps_log(table_a, table_b, 0.009, 0.004))
    assert result["taps_a"] == pytest.approx(table_a, abs=1e-7)
    assert result["taps_b"] == pytest.approx(table_b, abs=1e-7)
    assert result["ohms_a"] == pytest.approx(9000, rel=1e-3)
    assert result["ohms_b"] == pytest.approx(4000, rel=1e-3)


def test_parse_taps_finds_swapped_wires():
    table = [0.62 + 0.0072 * code for code in range(64)]
    table[40], table[41] = table[41], table[40]
    with pytest.raises(vref.TapError, match="tap 41"):
        vref.parse_taps(taps_log(table, [0.62 + 0.0072 * code for code in range(64)], 0.009, 0.009))


@pytest.mark.parametrize("edit, error", [
    (lambda text: text.replace("tap_point 17 ", "tap_point 17x "), spice.SimulationError),
    (lambda text: re.sub(r"(?m)^tap_point 64 .*$", "", text), spice.SimulationError),
    (lambda text: re.sub(r"(?m)^(tap_point 64 \S+) \S+", r"\1 1.2", text), vref.BenchError),
])
def test_parse_taps_garbled_fails(edit, error):
    table = [0.62 + 0.0072 * code for code in range(64)]
    with pytest.raises(error):
        vref.parse_taps(edit(taps_log(table, table, 0.009, 0.009)))


# replica and read levels

def replica(half_code, step=0.01, vddq=1.2):
    return [vddq / 2 + step * (code - half_code) for code in range(128)]


def test_replica_code_picks_the_nearer_straddling_code():
    assert vref.replica_code(replica(40.3), 1.2) == 40
    assert vref.replica_code(replica(40.7), 1.2) == 41
    assert vref.replica_code(replica(40.0), 1.2) == 40


@pytest.mark.parametrize("volts, words", [
    (replica(-3), "past VDDQ/2 at code 0"),
    (replica(200), "never reaches"),
    (replica(40)[:100], "holds 100 codes"),
])
def test_replica_code_fails_without_a_crossing(volts, words):
    with pytest.raises(vref.BenchError, match=words):
        vref.replica_code(volts, 1.2)


def levels_log(volts, code, low=0.49):
    lines = ["levels_vddq = 1.2"] + [f"levels_point {point} {value:.6f}" for point, value in enumerate(volts)]
    return "\n".join(lines + [f"levels_code = {code}", f"levels_low = {low}"])


def test_parse_levels_checks_the_deck_pick():
    volts = replica(40.7)
    result = vref.parse_levels(levels_log(volts, 41))
    assert result["pu_code"] == 41 and result["read_low"] == pytest.approx(0.49)
    with pytest.raises(vref.BenchError, match="code 40"):
        vref.parse_levels(levels_log(volts, 40))
    with pytest.raises(spice.SimulationError, match="low"):
        vref.parse_levels(levels_log(volts, 41).replace("levels_low", "levels_lo"))


def test_dc_line_keeps_the_channel_resistance():
    text = vref.dc_line()
    series = [float(value) for value in re.findall(r"(?m)^rseries\d+ \S+ \S+ (\S+)$", text)]
    leaks = re.findall(r"(?m)^rleak\d+ \S+ 0 \S+$", text)
    assert len(series) == len(leaks) == len(channel.sections())
    assert sum(series) == pytest.approx(sum(part.r0 * length for part, length in channel.sections()))
    assert re.search(r"(?m)^rseries0 near n1 ", text) and re.search(r"(?m)^rseries\d+ n\d+ far ", text)


# read eye model

def test_read_samples_without_isi_sit_on_the_read_levels():
    flat = {"dq": [1.0 if k == 0 else 0.0 for k in vref.CURSORS],
            "neighbours": [[0.0] * len(vref.CURSORS)] * 2}
    levels, bits = vref.read_samples(0.5, 1.2, flat)
    assert set(np.round(levels[bits == 1], 9)) == {1.2}
    assert set(np.round(levels[bits == 0], 9)) == {0.5}
    assert vref.eye_centre(levels, bits) == pytest.approx((0.85, 0.7))


def test_read_samples_post_cursor_closes_the_eye_by_its_size():
    # one post-cursor of 0.2: the worst one is 0.8 and the worst zero 0.2 of the swing
    weights = {"dq": [0.8 if k == 0 else 0.2 if k == 1 else 0.0 for k in vref.CURSORS],
               "neighbours": [[0.0] * len(vref.CURSORS)] * 2}
    levels, bits = vref.read_samples(0.0, 1.0, weights)
    centre, height = vref.eye_centre(levels, bits)
    assert height == pytest.approx(0.6) and centre == pytest.approx(0.5)


def test_eye_centre_fails_when_closed_or_one_sided():
    with pytest.raises(vref.BenchError, match="closed"):
        vref.eye_centre([0.9, 0.4, 0.3, 0.8], [1, 1, 0, 0])
    with pytest.raises(vref.BenchError, match="one kind"):
        vref.eye_centre([0.9, 0.8], [1, 1])
    with pytest.raises(vref.BenchError):
        vref.eye_centre([0.9, 0.8], [1, 2])
    with pytest.raises(vref.BenchError, match="read levels"):
        vref.read_samples(1.2, 0.5, {"dq": [], "neighbours": []})


def test_cursors_of_the_channel():
    weights = vref.cursors()
    main = list(vref.CURSORS).index(0)
    assert sum(weights["dq"]) == pytest.approx(1.0, abs=0.03)
    assert 0.6 < weights["dq"][main] < 0.9
    assert max(abs(value) for value in weights["dq"][:main]) < 0.02
    for line in weights["neighbours"]:
        assert max(abs(value) for value in line) < 0.02


# slicer thresholds

def threshold_log(rows, steps=9, span=0.064):
    width = 2 * span / 2 ** steps
    return "\n".join(f"threshold {index} {name} {zero} {one} {width} {width} {steps} {steps}"
                     for index, row in enumerate(rows) for name, (zero, one) in row.items())


def test_parse_thresholds_keeps_slicers_apart():
    rows = [{"a": (0.002, 0.005), "b": (-0.004, 0.001)}]
    guesses = [{"a": 0.0, "b": 0.0}]
    result = vref.parse_thresholds(threshold_log(rows), 1, 9, 0.064, guesses)
    assert result == [{"a": (0.002, 0.005), "b": (-0.004, 0.001)}]


def test_parse_thresholds_fails_on_a_bracket_edge_or_short_search():
    guesses = [{"a": 0.0, "b": 0.0}]
    edge = 0.064 - 0.064 / 2 ** 9
    with pytest.raises(vref.BenchError, match="outside"):
        vref.parse_thresholds(threshold_log([{"a": (0.001, edge), "b": (0.0, 0.0)}]), 1, 9, 0.064, guesses)
    short = threshold_log([{"a": (0.001, 0.002), "b": (0.0, 0.0)}]).replace(" 9 9", " 7 9", 1)
    with pytest.raises(vref.BenchError, match="did not converge"):
        vref.parse_thresholds(short, 1, 9, 0.064, guesses)
    with pytest.raises(spice.SimulationError, match="slicer b"):
        vref.parse_thresholds(threshold_log([{"a": (0.001, 0.002)}]), 1, 9, 0.064, guesses)


def test_bisection_alters_each_slicer_level():
    lines = vref.bisection([(0.83, 9000.0, 0.0, 0.84, 8000.0, 0.002)], 1.2, 6, 0.008)
    text = "\n".join(lines)
    assert "alter vtapa dc = 0.830000" in text and "alter rtapb = 8000.00" in text
    assert "alter vlevelb dc = 0.842000" in text
    assert text.count("stop when time") == 2 * 6 + 8
    assert "alter vlevela dc = $&try_a" in text and "alter vlevelb dc = $&try_b" in text


# figures

@pytest.mark.parametrize("values, worst", [([-5.0, 3.0], 5.0), ([3.0, -5.0], 5.0), ([2.0, 4.5], 4.5),
                                           ([4.5, 2.0], 4.5)])
def test_offset_mv_is_the_worst_magnitude_in_either_order(values, worst):
    assert vref.offset_mv(values) == worst


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [1.0, None], ["2"]])
def test_offset_mv_garbled_fails(values):
    with pytest.raises(vref.BenchError):
        vref.offset_mv(values)


# reference search in Icarus

def search_case(tmp_path, offsets, low=0.5, high=1.2, taps_from=0.625):
    weights = {"dq": [0.8 if k == 0 else 0.2 if k == 1 else 0.0 for k in vref.CURSORS],
               "neighbours": [[0.0] * len(vref.CURSORS)] * 2}
    levels, bits = vref.read_samples(low, high, weights)
    taps = [taps_from + 0.0072 * code for code in range(64)]
    tables = {name: ([tap + zero for tap in taps], [tap + one for tap in taps])
              for name, (zero, one) in offsets.items()}
    return vref.search(tmp_path, levels, bits, tables), taps, vref.eye_centre(levels, bits)[0]


def test_search_centres_each_slicer_on_its_own_threshold(tmp_path):
    assert shutil.which("iverilog"), "iverilog is needed"
    offsets = {"a": (0.010, 0.014), "b": (-0.020, -0.018)}
    found, taps, centre = search_case(tmp_path, offsets)
    for name, (zero, one) in offsets.items():
        code = found[name]["code"]
        residual = taps[code] + (zero + one) / 2 - centre
        assert abs(residual) <= 0.0072 + 0.003, (name, code, residual)
    assert found["b"]["code"] - found["a"]["code"] >= 3


def test_search_takes_the_bottom_end_as_an_edge_when_the_eye_reaches_past_it(tmp_path):
    # taps from 0.7 V: the highest zero (0.64 V) lies below tap 0, so code 0 passes and stands
    # for a failing code just beyond it
    found, _, _ = search_case(tmp_path, {"a": (0.0, 0.0), "b": (0.0, 0.0)}, taps_from=0.70)
    print("found", found)
    for name in "ab":
        assert found[name]["error"] == 0
        assert found[name]["code"] < 32


def test_search_flags_an_eye_wider_than_the_whole_ladder(tmp_path):
    # levels of 0.1 and 1.6 V put every zero below tap 0 and every one above tap 63
    with pytest.raises(vref.BenchError, match="error flag"):
        search_case(tmp_path, {"a": (0.0, 0.0), "b": (0.0, 0.0)}, low=0.1, high=1.6)


def test_search_flags_a_closed_middle(tmp_path):
    # taps from 1.0 V put the middle code above every one
    with pytest.raises(vref.BenchError, match="error flag"):
        search_case(tmp_path, {"a": (0.0, 0.0), "b": (0.0, 0.0)}, taps_from=1.0)


def test_parse_search_garbled_fails():
    good = "search a code 29 error 0 words 2000\nsearch b code 31 error 0 words 2100\n"
    assert vref.parse_search(good)["b"]["code"] == 31
    for text in (good.replace("search b", "search c"), good + "FAIL time-out", "", good.replace("29", "64")):
        with pytest.raises(vref.BenchError):
            vref.parse_search(text)
    with pytest.raises(vref.BenchError):
        vref.parse_search(good, returncode=1)
