"""ZQ code picking"""

import pytest

from mulstro.zq import TOP, ZQError, levels, pick

HALF = 0.6


def ramp(start, stop):
    return [(code, start + (stop - start) * code / TOP) for code in range(TOP + 1)]


def test_rising_crossing_gives_first_code_past_half():
    # cross 0.6 V between codes 63 and 64
    points = ramp(0.3, 0.3 + 0.3 * TOP / 63.5)
    print("rising sweep picks", pick(points, HALF, rising=True))
    assert pick(points, HALF, rising=True) == 64


def test_falling_crossing_gives_first_code_past_half():
    # cross 0.6 V between codes 9 and 10
    points = [(code, 0.9 - 0.031 * code) for code in range(TOP + 1)]
    print("falling sweep picks", pick(points, HALF, rising=False))
    assert pick(points, HALF, rising=False) == 10


def test_code_order_of_points_does_not_matter():
    points = ramp(0.3, 0.9)
    assert pick(list(reversed(points)), HALF, rising=True) == pick(points, HALF, rising=True)


def test_sweep_that_never_crosses_raises():
    with pytest.raises(ZQError, match="never crosses"):
        pick(ramp(0.2, 0.5), HALF, rising=True)
    with pytest.raises(ZQError, match="never crosses"):
        pick(ramp(1.0, 0.7), HALF, rising=False)


def test_sweep_past_half_at_code_zero_raises():
    with pytest.raises(ZQError, match="already past"):
        pick(ramp(0.7, 1.1), HALF, rising=True)


def test_short_sweep_raises():
    with pytest.raises(ZQError, match="codes"):
        pick(ramp(0.3, 0.9)[:100], HALF, rising=True)


def test_code_levels_run_from_the_top_bit():
    assert levels(33, 1.2) == [0.0, 1.2, 0.0, 0.0, 0.0, 0.0, 1.2]
