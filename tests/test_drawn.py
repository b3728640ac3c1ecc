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
