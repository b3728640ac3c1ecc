"""Retrain lane helpers"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.lane import retrain  # noqa: E402

VDD = 1.2
NAMES = retrain.EVEN + retrain.ODD


def square(t, period, delay=0.0):
    return VDD * (((t - delay) % period) < period / 2)


def burst_waves(levels=None, change_at=None):
    """Strobe/4 at 4 ns from 1 ns, every output at a fixed level, or stepping at change_at."""
    t = np.arange(0, 20e-9, 5e-12)
    waves = {"time": t, "v(strobe4)": np.where(t < 1e-9, 0.0, square(t, 4e-9, 1e-9))}
    levels = levels or {}
    for name in NAMES:
        waves[name] = np.full(t.size, VDD * levels.get(name, 0))
    if change_at is not None:
        name, when = change_at
        waves[name] = np.where(t < when, 0.0, VDD)
    return waves


def test_events_take_each_output_in_its_place():
    waves = burst_waves({"v(e0)": 1, "v(o3)": 1})
    level, events = retrain.strobe4_events(waves, VDD, 0.5e-9, 19e-9)
    print(level, events[:3])
    assert level == 0
    assert [rising for _, rising, _, _ in events] == [True, False] * 4 + [True]
    assert events[0][0] == pytest.approx(1e-9, abs=3e-12)
    assert events[1][0] == pytest.approx(3e-9, abs=3e-12)
    assert all(even == "0001" and odd == "1000" for _, _, even, odd in events)


def test_events_follow_a_change_between_edges():
    waves = burst_waves(change_at=("v(o1)", 6e-9))
    _, events = retrain.strobe4_events(waves, VDD, 0.5e-9, 19e-9)
    odd = [odd for _, _, _, odd in events]
    print(odd)
    assert odd[:3] == ["0000"] * 3
    assert odd[3:] == ["0010"] * (len(events) - 3)


def test_events_refuse_a_change_at_the_edge_that_takes_it():
    with pytest.raises(retrain.RetrainError, match="e1 changes"):
        retrain.strobe4_events(burst_waves(change_at=("v(e1)", 5.05e-9)), VDD, 0.5e-9, 19e-9)


def test_events_allow_a_change_at_the_other_edge():
    _, events = retrain.strobe4_events(burst_waves(change_at=("v(e3)", 5.05e-9)), VDD, 0.5e-9, 19e-9)
    assert len(events) == 9


def test_events_fail_without_a_wave_or_an_edge():
    waves = burst_waves()
    del waves["v(o2)"]
    with pytest.raises(retrain.RetrainError, match="o2"):
        retrain.strobe4_events(waves, VDD, 0.5e-9, 19e-9)
    waves = burst_waves()
    waves["v(strobe4)"] = np.zeros(waves["time"].size)
    with pytest.raises(retrain.RetrainError, match="did not toggle"):
        retrain.strobe4_events(waves, VDD, 0.5e-9, 19e-9)


def test_parse_aligner_reads_codes_and_result():
    found = retrain.parse_aligner(["preset 41", "edge 0 code 41", "edge 1 code 42",
                                   "result_half 85 agreed 1 end_hit 0"])
    assert (found.preset, found.codes, found.result_half, found.agreed, found.end_hit) == (41, [41, 42], 85, True,
                                                                                          False)


@pytest.mark.parametrize("lines", [
    ["preset 41", "edge 0 code 41"],
    ["edge 0 code 41", "result_half 85 agreed 1 end_hit 0"],
    ["preset 41", "edge 1 code 41", "result_half 85 agreed 1 end_hit 0"],
    ["preset 41", "error: unreadable event after 3 rising edges", "result_half 85 agreed 1 end_hit 0"],
    ["preset 41", "edge 0 code x", "result_half 85 agreed 1 end_hit 0"],
])
def test_parse_aligner_fails_on_garbled_output(lines):
    with pytest.raises(retrain.RetrainError):
        retrain.parse_aligner(lines)


def test_aligner_steps_toward_early_samples_on_rising_edges():
    folder = Path(__file__).resolve().parents[1] / "build" / "test_retrain"
    binary = retrain.build_aligner(folder)
    events = [(4e-9 * n + 2e-9 * half, half == 0, "0000", "1111") for n in range(8) for half in (0, 1)]
    early = retrain.run_aligner(binary, folder, 100, False, 0, events)
    print(early)
    assert early.codes == [100, 100, 101, 101, 102, 102, 103, 103]
    assert (early.result_half, early.agreed, early.end_hit) == (207, True, False)

    # the same samples are late on a falling edge
    late = retrain.run_aligner(binary, folder, 100, True, 0, events)
    assert late.codes == [100, 100, 99, 99, 98, 98, 97, 97]
    assert late.result_half == 193


def test_schedule_places_each_change_after_its_rising_edge():
    events = [(1e-9, True, "", ""), (3e-9, False, "", ""), (5e-9, True, "", ""), (9e-9, True, "", "")]
    aligner = retrain.Aligner(40, [40, 41, 41], 83, True, False)
    changes = retrain.schedule(events, aligner, delay=0.2e-9)
    assert changes == [(pytest.approx(5.2e-9), 41)]
    with pytest.raises(retrain.RetrainError):
        retrain.schedule(events[:2], aligner)


def test_same_schedule_needs_equal_codes_and_close_times():
    applied = [(5.2e-9, 41), (13.2e-9, 42)]
    assert retrain.same_schedule(applied, [(5.23e-9, 41), (13.17e-9, 42)])
    assert not retrain.same_schedule(applied, [(5.2e-9, 41), (13.2e-9, 40)])
    assert not retrain.same_schedule(applied, [(5.2e-9, 41)])
    assert not retrain.same_schedule([(5.2e-9, 41)], applied)
    assert not retrain.same_schedule(applied, [(5.3e-9, 41), (13.2e-9, 42)])
    assert not retrain.same_schedule([(5.3e-9, 41), (13.2e-9, 42)], applied)
    assert retrain.same_schedule([], [])


def test_codes_from_half_codes():
    assert retrain.half_to_code(81) == 41
    assert retrain.half_to_code(80) == 40
    assert retrain.half_to_code(510) == 255
    assert retrain.centre_code(80, 260, 0) == 85
    assert retrain.centre_code(260, 80, 0) == 85
    assert retrain.centre_code(80, 260, -6) == 84
    assert retrain.centre_code(80, 260, 6) == 86
    assert retrain.centre_code(0, 2, -40) == 0


def test_drift_step_is_the_mean_over_a_coarse_step():
    delay = 10e-12 * np.arange(256)
    delay[100:] += 40e-12
    assert retrain.drift_step(delay, 50) == pytest.approx(10e-12)
    assert retrain.drift_step(delay, 98) == pytest.approx(15e-12)
    with pytest.raises(retrain.RetrainError):
        retrain.drift_step(delay[:100], 50)


def test_code_lines_step_only_the_bits_that_change():
    lines = retrain.code_lines(0b00101001, [(10e-9, 0b00101010)], VDD)
    text = "".join(lines)
    assert len(lines) == 8
    assert text.count("tanh") == 2
    assert "bcode0 code0_s 0 v=1.2*(1" in text and "bcode1 code1_s 0 v=1.2*(0" in text
    assert "rcode7 code7_s line_c7 50" in text


def test_retrain_patterns_toggle_dq_with_dqs():
    plan = retrain.retrain_plan()
    dram_t0, dq, dqs = retrain.retrain_patterns(plan)
    first = int(round((plan.first_strobe - dram_t0) / retrain.UI))
    last = int(round((plan.read_end - dram_t0) / retrain.UI))
    assert dq[:first] == [1] * first
    assert dq[first:last] == dqs[first:last] == [1, 0] * ((last - first) // 2)
    assert last - first == 4 + retrain.RETRAIN_BITS
    assert all(bit == 1 for bit in dq[last:])
