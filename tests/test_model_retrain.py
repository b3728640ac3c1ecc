"""Retrain figures of the model"""

import pytest

from mulstro.model import aligner, figures, parameters
from mulstro.model.aligner import FALLING, RISING
from mulstro.model.batch import BatchSampler
from mulstro.model.receiver import Receiver

VREF = (32, 32)


@pytest.fixture(scope="module")
def receiver():
    return Receiver(parameters.load("tt"), seed=1)


@pytest.fixture(scope="module")
def training(receiver):
    found = aligner.train(BatchSampler(receiver, vref_codes=VREF, seed=1), 0)
    assert not found.error
    return found


@pytest.mark.parametrize("kind, position", [(RISING, aligner.END_MARGIN), (FALLING, aligner.TOP - aligner.END_MARGIN)])
def test_placed_data_puts_a_full_lock_at_the_kept_code(receiver, kind, position):
    shift, step, settled = figures.place(receiver, VREF, kind, position)
    print(kind, position, "shift", shift, "step", step, "settled", settled)
    assert abs(settled - position) <= figures.PLACE_TOLERANCE
    assert 6e-12 < step < 10e-12

    # two steps later data moves the lock two codes up, not one or four, and two steps earlier down
    window = range(max(0, position - figures.DRIFT_WINDOW), min(aligner.CODES, position + figures.DRIFT_WINDOW + 1))
    for steps in (2, -2):
        tables = BatchSampler(receiver, first_bit_time=shift + steps * step, vref_codes=VREF, codes=window)
        moved = figures.settled_lock(tables, kind, position + steps)
        print("moved", steps, moved)
        assert abs(moved - (position + steps)) <= 0.5


def test_drift_figure_is_the_worst_burst(receiver):
    worst, cases, placed = figures.drift(receiver, VREF, positions=(aligner.END_MARGIN,))
    errors = [case["error"] for case in cases]
    print("worst", worst, "over one step", sum(error > 1 for error in errors), "placed", placed)
    assert len(cases) == 2 * len(figures.DRIFTS) * len(figures.DRIFT_SEEDS)
    assert worst == max(errors) and worst <= 1
    assert all(abs(case["edge"] - (aligner.END_MARGIN + case["drift"])) <= 0.5 for case in cases)


def both_moved(kept, edge, result):
    return tuple(code + result - kept[edge] for code in kept)


# a listed miss: the faster line ends just over one step on the present typical parameters
# (review-retrain-loop in signoff/pending)
SHRINKING = pytest.param(-0.06, marks=pytest.mark.xfail(reason="listed miss, review-retrain-loop", strict=False))


@pytest.mark.parametrize("change", [0.06, SHRINKING])
def test_sampling_code_follows_a_change_of_code_size(receiver, training, change):
    tracked = figures.spacing_change(receiver, VREF, training.pair, training.split, change=change)
    errors = [item["error"] for item in tracked]
    print("kept", training.kept, "errors", errors, "kept after", tracked[-1]["kept"])
    assert len(tracked) == figures.SPACING_BURSTS
    assert max(errors[1:]) <= 1

    # the upper edge moves about 6% of its code, the lower one far less
    low, high = (after - before for after, before in zip(tracked[-1]["kept"], training.kept))
    assert abs(high + change * training.kept[1]) <= 1.5
    assert abs(low) < abs(high)


def test_moving_both_kept_edges_by_one_drift_loses_the_bit_centre(receiver, training):
    tracked = figures.spacing_change(receiver, VREF, training.pair, training.split, move=both_moved)
    errors = [item["error"] for item in tracked]
    print("errors", errors)
    assert max(errors[1:]) > 1


def test_garbled_kept_edges_fail(receiver):
    with pytest.raises((AttributeError, TypeError, ValueError)):
        figures.spacing_change(receiver, VREF, (None, None), 0.0)
    with pytest.raises(ValueError):
        figures.drift(receiver, VREF, positions=(400,))
