"""Glitch bench checks"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

_PATH = Path(__file__).resolve().parent.parent / "benches" / "delay" / "glitch.py"
_SPEC = importlib.util.spec_from_file_location("glitch", _PATH)
glitch = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(glitch)

STEP = 1e-12
VDD = 1.2


def _square(edges, stop):
    """Waveform on a 1 ps grid that toggles at each time in edges, starting low, with 20 ps ramps."""
    time_axis = np.arange(0.0, stop, STEP)
    wave = np.zeros_like(time_axis)
    level = 0.0
    for index, when in enumerate(edges):
        target = VDD if index % 2 == 0 else 0.0
        ramp = np.clip((time_axis - when) / 20e-12 + 0.5, 0.0, 1.0)
        wave = np.where(time_axis >= when - 10e-12, level + (target - level) * ramp, wave)
        level = target
    return time_axis, wave


def _burst(delays):
    """Input burst from the settling time and an output with one delay for each edge."""
    inputs = [glitch.SETTLE + cycle * glitch.PERIOD / 2 for cycle in range(len(delays))]
    stop = inputs[-1] + 3e-9
    time_axis, source = _square(inputs, stop)
    _, output = _square([start + value for start, value in zip(inputs, delays)], stop)
    return time_axis, source, output


def test_settled_delays_of_a_held_line():
    time_axis, source, output = _burst([700e-12, 650e-12] * 4)
    rise, fall = glitch.settled(time_axis, source, output, VDD / 2)
    assert rise == pytest.approx(700e-12, abs=1e-12)
    assert fall == pytest.approx(650e-12, abs=1e-12)


def _held(delays):
    time_axis, source, output = _burst(delays)
    return glitch.held_edges(time_axis, source, output, VDD / 2)


def _early(delays, held, change=0.0):
    time_axis, source, output = _burst(delays)
    return glitch.early_edges(time_axis, source, output, VDD / 2, [_held(line) for line in held], change)


def test_no_edge_is_early_at_or_above_the_bound():
    assert _early([700e-12, 650e-12, 760e-12, 720e-12] * 2, [[700e-12, 650e-12] * 4]) == []


def test_a_planted_early_edge_is_caught():
    delays = [700e-12, 650e-12] * 4
    delays[4] = 520e-12
    early = _early(delays, [[700e-12, 650e-12] * 4])
    assert len(early) == 1
    start, value, allowed = early[0]
    assert start == pytest.approx(glitch.SETTLE + 2 * glitch.PERIOD, abs=2e-12)
    assert value == pytest.approx(520e-12, abs=2e-12)
    assert allowed == pytest.approx(700e-12, abs=2e-12)


def test_the_bound_follows_the_edge_direction():
    delays = [700e-12, 650e-12] * 4
    delays[5] = 660e-12
    assert _early(delays, [[700e-12, 650e-12] * 4]) == []
    assert len(_early(delays, [[650e-12, 700e-12] * 4])) == 4


def test_each_edge_is_held_against_its_own_input_edge():
    held = [700e-12, 650e-12, 694e-12, 644e-12, 694e-12, 644e-12, 700e-12, 650e-12]
    assert _early(held, [held]) == []
    stepped = list(held)
    stepped[2] = 688e-12
    early = _early(stepped, [held])
    assert len(early) == 1
    assert early[0][2] == pytest.approx(694e-12, abs=2e-12)


def test_the_faster_held_line_is_the_bound_in_either_order():
    slow = [760e-12, 710e-12] * 4
    fast = [700e-12, 650e-12] * 4
    delays = [700e-12, 650e-12] * 4
    delays[3] = 630e-12
    for held in ([slow, fast], [fast, slow]):
        early = _early(delays, held)
        assert len(early) == 1
        assert early[0][2] == pytest.approx(650e-12, abs=2e-12)


def test_an_edge_that_no_held_line_passed_fails():
    with pytest.raises(ValueError):
        _early([700e-12, 650e-12] * 4, [[700e-12, 650e-12] * 2])
    with pytest.raises(ValueError):
        _early([700e-12, 650e-12] * 4, [])


def test_a_repeated_edge_fails():
    inputs = [glitch.SETTLE + cycle * glitch.PERIOD / 2 for cycle in range(6)]
    time_axis, source = _square(inputs, inputs[-1] + 3e-9)
    outputs = [start + 700e-12 for start in inputs]
    outputs[2:2] = [outputs[1] + 100e-12, outputs[1] + 200e-12]
    _, output = _square(outputs, inputs[-1] + 3e-9)
    held = _held([700e-12] * 6)
    with pytest.raises(ValueError):
        glitch.early_edges(time_axis, source, output, VDD / 2, [held], 0.0)


def test_a_held_line_with_one_direction_fails():
    time_axis, source, _ = _burst([700e-12] * 4)
    output = np.zeros_like(source)
    with pytest.raises(ValueError):
        glitch.settled(time_axis, source, output, VDD / 2)


def test_edges_out_before_the_change_are_left_out():
    delays = [700e-12, 650e-12] * 4
    delays[1] = 600e-12
    held = [[700e-12, 650e-12] * 4]
    assert len(_early(delays, held)) == 1
    assert _early(delays, held, glitch.SETTLE + 1.5 * glitch.PERIOD) == []


def test_turn_steps_move_every_turn_point_both_ways():
    steps = glitch.parse_steps("turn")
    assert len(steps) == 32
    assert (0x0F, 0x10) in steps and (0x10, 0x0F) in steps
    assert (0xEF, 0xF0) in steps and (0xF0, 0xEF) in steps
    assert (0x07, 0x08) in steps and (0x08, 0x07) in steps
    assert all(min(pair) == 7 or min(pair) % 16 == 15 for pair in steps)


def test_a_step_of_two_codes_is_refused():
    assert glitch.parse_steps("7f:80,80:7f") == [(0x7F, 0x80), (0x80, 0x7F)]
    with pytest.raises(ValueError):
        glitch.parse_steps("7f:81")
    with pytest.raises(ValueError):
        glitch.parse_steps("ff:100")


def _cells(folder, names):
    folder.mkdir()
    for name in names:
        (folder / f"{name}.spice").write_text(f".subckt {name}\n.ends\n")
    return folder


def test_extracted_cells_replace_the_drawn_schematics(tmp_path):
    wrapped = _cells(tmp_path / "wrapped", ["delay_coarse", "delay_fine", "delay_early", "delay_select"])
    extracted = _cells(tmp_path / "extracted", ["delay_coarse", "delay_fine"])
    netlists = [Path(path) for path in glitch.line_netlists(wrapped, extracted)]
    assert extracted / "delay_coarse.spice" in netlists and extracted / "delay_fine.spice" in netlists
    assert wrapped / "delay_coarse.spice" not in netlists and wrapped / "delay_fine.spice" not in netlists
    assert wrapped / "delay_early.spice" in netlists
    assert [path.stem for path in netlists].count("delay_coarse") == 1


def test_a_missing_extracted_cell_fails(tmp_path):
    wrapped = _cells(tmp_path / "wrapped", ["delay_coarse", "delay_fine", "delay_early"])
    extracted = _cells(tmp_path / "extracted", ["delay_coarse"])
    with pytest.raises(FileNotFoundError):
        glitch.line_netlists(wrapped, extracted)
