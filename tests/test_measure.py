"""Measurement code checks"""

import math

import numpy as np
import pytest

from mulstro.measure import compare_bits, energy_per_bit, eye, prbs7, sample

UI = 500e-12
RISE = 100e-12


def nrz(bits, highs, lows, rise_delay=0.0, fall_delay=0.0):
    """Breakpoints of an NRZ waveform whose edges are centred at the bit boundary plus a delay."""
    t, v = [0.0], [highs[0] if bits[0] else lows[0]]
    for k in range(1, len(bits)):
        level = highs[k] if bits[k] else lows[k]
        before = v[-1]
        shift = rise_delay if level > before else fall_delay if level < before else 0.0
        centre = k * UI + shift
        t += [centre - RISE / 2, centre + RISE / 2]
        v += [before, level]
    t.append(len(bits) * UI)
    v.append(v[-1])
    return np.array(t), np.array(v)


def densify(t, v, seed=1):
    """Add unevenly spaced samples on the same piecewise-linear waveform."""
    extra = np.random.default_rng(seed).uniform(t[0], t[-1], 4 * t.size)
    grid = np.union1d(t, extra)
    return grid, np.interp(grid, t, v)


def test_prbs7():
    bits = prbs7(300)
    print("first bits", "".join(map(str, bits[:14])))
    assert bits[:14] == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]
    assert bits[127:254] == bits[:127]
    assert sum(bits[:127]) == 64
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, 300))
    assert prbs7(127, seed=0x35) != bits[:127]
    with pytest.raises(ValueError, match="seed"):
        prbs7(10, seed=0)
    with pytest.raises(ValueError, match="n must"):
        prbs7(-1)


def test_eye_trapezoid():
    # rising edges 60 ps late, falling 20 ps early: open from 60 to 480 ps after the boundary
    bits = prbs7(254)
    t, v = densify(*nrz(bits, [1.0] * 254, [0.0] * 254, rise_delay=60e-12, fall_delay=-20e-12))
    found = eye(t, v, UI, 0.0)
    print(f"trapezoid eye {found}")
    assert found["height_v"] == pytest.approx(1.0, rel=0.01)
    assert found["width_ui"] == pytest.approx(420 / 500, rel=0.01)
    assert found["centre_s"] == pytest.approx(270e-12, abs=3e-12)

    # folding from the middle of the eye splits it across the UI and must change nothing but the centre
    later = eye(t, v, UI, 300e-12)
    assert later["width_ui"] == pytest.approx(found["width_ui"], rel=1e-6)
    assert later["height_v"] == pytest.approx(found["height_v"], rel=1e-6)
    assert later["centre_s"] == pytest.approx(470e-12, abs=3e-12)

    # rising edges 20 ps late and falling 60 ps early mirror the opening: 20 to 440 ps
    t, v = nrz(bits, [1.0] * 254, [0.0] * 254, rise_delay=20e-12, fall_delay=-60e-12)
    mirrored = eye(t, v, UI, 0.0)
    assert mirrored["width_ui"] == pytest.approx(420 / 500, rel=0.01)
    assert mirrored["centre_s"] == pytest.approx(230e-12, abs=3e-12)


@pytest.mark.parametrize("one_dip, zero_rise", [(0.10, 0.04), (0.04, 0.10)])
def test_eye_height_takes_the_inner_rails(one_dip, zero_rise):
    bits = prbs7(254)
    highs = [1.0 - one_dip if k % 5 == 0 else 1.0 for k in range(254)]
    lows = [zero_rise if k % 3 == 0 else 0.0 for k in range(254)]
    t, v = densify(*nrz(bits, highs, lows))
    found = eye(t, v, UI, 0.0, threshold=0.5)
    print(f"dip {one_dip}, rise {zero_rise}: height {found['height_v']:.4f} V")
    assert found["height_v"] == pytest.approx(1.0 - one_dip - zero_rise, rel=0.01)
    assert 0.6 < found["width_ui"] < 1.0


def test_closed_eye_with_known_bits():
    bits = prbs7(254)
    lows = [0.0] * 254
    highs = [1.0] * 254
    lone_one = next(k for k in range(1, 253) if bits[k - 1:k + 2] == [0, 1, 0])
    lone_zero = next(k for k in range(1, 253) if bits[k - 1:k + 2] == [1, 0, 1])
    highs[lone_one] = 0.4
    lows[lone_zero] = 0.45
    t, v = nrz(bits, highs, lows)
    found = eye(t, v, UI, 0.0, threshold=0.5, bits=bits)
    print(f"closed eye {found}")

    # the lone one sits 0.1 V under the threshold, so the opening about it is -0.2 V
    assert found["height_v"] == pytest.approx(-0.2, abs=0.004)
    assert found["width_ui"] == 0
    assert eye(t, v, UI, 0.0, threshold=0.5)["height_v"] > 0


@pytest.mark.parametrize("threshold, height", [(0.5, 0.6), (0.3, 0.4), (0.9, -0.2)])
def test_eye_with_known_bits_opens_about_the_threshold(threshold, height):
    bits = prbs7(254)
    t, v = nrz(bits, [0.8] * 254, [0.1] * 254)
    found = eye(t, v, UI, 0.0, threshold=threshold, bits=bits)
    print(f"threshold {threshold}: {found}")
    assert found["height_v"] == pytest.approx(height, abs=0.004)
    assert (found["width_ui"] > 0.5) == (height > 0)


def test_eye_rejects_bad_input():
    t, v = nrz(prbs7(20), [1.0] * 20, [0.0] * 20)
    with pytest.raises(ValueError, match="v is missing"):
        eye(t, None, UI, 0.0)
    with pytest.raises(ValueError, match="t is empty"):
        eye([], v, UI, 0.0)
    with pytest.raises(ValueError, match="non-finite"):
        eye(t, np.where(np.arange(v.size) == 3, np.nan, v), UI, 0.0)
    with pytest.raises(ValueError, match="garbled"):
        eye(t, ["high"] * t.size, UI, 0.0)
    with pytest.raises(ValueError, match="points but the time axis"):
        eye(t, v[:-1], UI, 0.0)
    with pytest.raises(ValueError, match="strictly increasing"):
        eye(t[::-1], v, UI, 0.0)
    with pytest.raises(ValueError, match="ui must be positive"):
        eye(t, v, -UI, 0.0)
    with pytest.raises(ValueError, match="never crosses"):
        eye(t, np.ones_like(v), UI, 0.0, threshold=0.5)


def test_compare_bits_finds_the_shift_both_ways():
    sent = prbs7(127)

    # received late by 3 with two flipped bits
    late = [1, 1, 0] + sent
    late[10] ^= 1
    late[50] ^= 1
    found = compare_bits(sent, late, 5)
    print(f"late: {found}")
    assert found == {"bits": 127, "errors": 2, "shift": 3}

    # received early by 2, error free
    early = compare_bits(sent, sent[2:], 5)
    print(f"early: {early}")
    assert early == {"bits": 125, "errors": 0, "shift": -2}


def test_compare_bits_rejects_bad_input():
    with pytest.raises(ValueError, match="received is missing"):
        compare_bits([0, 1], None, 0)
    with pytest.raises(ValueError, match="sent is empty"):
        compare_bits([], [0, 1], 0)
    with pytest.raises(ValueError, match="only 0 and 1"):
        compare_bits([0, 2, 1], [0, 1, 1], 0)
    with pytest.raises(ValueError, match="garbled"):
        compare_bits("0x1", [0, 1, 1], 0)
    with pytest.raises(ValueError, match="no overlap"):
        compare_bits([0, 1], [0, 1], 2)


def test_sample():
    t = np.array([0.0, 1e-9, 2e-9, 2.5e-9])
    v = np.array([0.0, 1.2, 0.0, 0.0])
    assert sample(t, v, [0.2e-9, 0.6e-9, 1.4e-9, 1.6e-9, 2.4e-9], 0.6) == [0, 1, 1, 0, 0]
    with pytest.raises(ValueError, match="outside"):
        sample(t, v, [3e-9], 0.6)
    with pytest.raises(ValueError, match="threshold must be a finite number"):
        sample(t, v, [1e-9], math.inf)


def test_energy_per_bit():
    # 10 mA from 1.2 V and a 0 to 20 mA ramp from 1.0 V over 1 ns, shared by 2 bits
    t = np.linspace(0, 2e-9, 21)
    steady = np.full(t.size, 10e-3)
    ramp = np.clip((t - 0.5e-9) / 1e-9, 0, 1) * 20e-3
    energy = energy_per_bit(t, [steady, ramp], [1.2, 1.0], 0.5e-9, 1.5e-9, 2)
    print(f"energy {energy * 1e12:.3f} pJ/bit")
    assert energy == pytest.approx((12e-12 + 10e-12) / 2, rel=1e-9)

    # unequal supplies in the other order give the same sum
    assert energy_per_bit(t, [ramp, steady], [1.0, 1.2], 0.5e-9, 1.5e-9, 2) == pytest.approx(energy, rel=1e-12)
    with pytest.raises(ValueError, match="one voltage per supply"):
        energy_per_bit(t, [steady], [1.2, 1.0], 0.5e-9, 1.5e-9, 2)
    with pytest.raises(ValueError, match="currents\\[0\\] is empty"):
        energy_per_bit(t, [[]], [1.2], 0.5e-9, 1.5e-9, 2)
    with pytest.raises(ValueError, match="window"):
        energy_per_bit(t, [steady], [1.2], 1.5e-9, 0.5e-9, 2)
    with pytest.raises(ValueError, match="bits must be a positive integer"):
        energy_per_bit(t, [steady], [1.2], 0.5e-9, 1.5e-9, 0)
