"""Drawn-cell bench checks"""

import importlib.util
from pathlib import Path

import pytest

_PATH = Path(__file__).resolve().parent.parent / "benches" / "drawn" / "post.py"
_SPEC = importlib.util.spec_from_file_location("drawn_post", _PATH)
post = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(post)

DECK = """* title
.param period=1n start=0.5n edge=50p hold=2n fill=2n first=224 last=255
.param lead={start + fill + period/4 - hold}
"""


def test_parameters_units_and_expressions():
    values = post.parameters(DECK)
    assert values["hold"] == pytest.approx(2e-9)
    assert values["edge"] == pytest.approx(50e-12)
    assert values["first"] == 224
    assert "lead" not in values


def test_plan_matches_the_deck_count():
    schedule, halves = post.plan(post.parameters(DECK))
    assert [code for code, _ in schedule] == list(range(224, 256))
    assert schedule[1][1] == 4 and schedule[2][1] == 8
    assert halves == 4 + 31 * 4


def test_plan_of_the_committed_deck():
    schedule, _ = post.plan(post.parameters(post.DECK.read_text()))
    assert len(schedule) == 32


@pytest.mark.parametrize("change", [("hold=2n", "hold=2.2n"), ("last=255", "last=250"),
                                    ("first=224", "first=220"), ("period=1n", "period=2n")])
def test_plan_refuses_a_deck_it_cannot_follow(change):
    with pytest.raises(ValueError):
        post.plan(post.parameters(DECK.replace(*change)))


def test_plan_needs_every_value():
    with pytest.raises(KeyError):
        post.plan(post.parameters(DECK.replace("hold=2n ", "")))


def _steady_edges(schedule, found, offsets=None):
    """Input edges every half period from 0.5 ns, each with its code's settled delay."""
    changes = [post.delay.change_time(half) for _, half in schedule[1:]]
    inputs, rising, delays = [], [], []
    time, up = 0.5e-9, True
    while time < changes[-1] + 2e-9:
        index = sum(change <= time for change in changes)
        code = schedule[index][0]
        inputs.append(time)
        rising.append(up)
        delays.append(found[code][0 if up else 1])
        time += 0.5e-9
        up = not up
    for position, shift in (offsets or {}).items():
        delays[position] += shift
    return inputs, rising, delays


SHORT = [(7, 0), (8, 8), (7, 16)]
FOUND = {7: (900e-12, 880e-12), 8: (950e-12, 930e-12)}


def test_settled_edges_are_not_early():
    inputs, rising, delays = _steady_edges(SHORT, FOUND)
    assert post.early_edges(inputs, rising, delays, SHORT, FOUND) == []


def test_a_planted_early_edge_is_caught():
    inputs, rising, delays = _steady_edges(SHORT, FOUND)
    after_step = next(index for index, start in enumerate(inputs)
                      if start > post.delay.change_time(8) and rising[index])
    delays[after_step] = 700e-12
    early = post.early_edges(inputs, rising, delays, SHORT, FOUND)
    assert len(early) == 1
    start, value, allowed = early[0]
    assert value == pytest.approx(700e-12)
    assert allowed == pytest.approx(900e-12)


@pytest.mark.parametrize("schedule", [SHORT, [(8, 0), (7, 8), (8, 16)]])
def test_the_smaller_code_sets_the_bound_in_either_order(schedule):
    inputs, rising, delays = _steady_edges(schedule, FOUND)
    after_step = next(index for index, start in enumerate(inputs)
                      if start > post.delay.change_time(8) + 1e-9 and not rising[index])
    delays[after_step] = 905e-12
    early = post.early_edges(inputs, rising, delays, schedule, FOUND)
    assert len(early) == 0
    delays[after_step] = 870e-12
    early = post.early_edges(inputs, rising, delays, schedule, FOUND)
    assert len(early) == 1 and early[0][2] == pytest.approx(880e-12)


def test_an_edge_within_the_tolerance_passes():
    inputs, rising, delays = _steady_edges(SHORT, FOUND)
    delays[3] -= 1.5e-12
    assert post.early_edges(inputs, rising, delays, SHORT, FOUND) == []


def test_early_edges_refuse_a_code_without_delay():
    inputs, rising, delays = _steady_edges(SHORT, FOUND)
    with pytest.raises(ValueError):
        post.early_edges(inputs, rising, delays, SHORT + [(9, 24)], FOUND)


def test_early_edges_refuse_unequal_lengths():
    inputs, rising, delays = _steady_edges(SHORT, FOUND)
    with pytest.raises(ValueError):
        post.early_edges(inputs[:-1], rising, delays, SHORT, FOUND)
