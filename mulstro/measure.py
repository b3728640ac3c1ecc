"""Waveform measurements"""

import math
import numbers

import numpy as np

PHASES = 500


def _waveform(name, values, length=None):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is garbled: it must be a sequence of numbers") from None
    if array.ndim != 1:
        raise ValueError(f"{name} is garbled: it must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a non-finite value at index {int(np.argmin(np.isfinite(array)))}")
    if length is not None and array.size != length:
        raise ValueError(f"{name} has {array.size} points but the time axis has {length}")
    return array


def _number(name, value, positive=False):
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    if positive and value <= 0:
        raise ValueError(f"{name} must be positive, got {value!r}")
    return float(value)


def _time_axis(t):
    t = _waveform("t", t)
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise ValueError("t must hold at least two strictly increasing times")
    return t


def _bit_list(name, values):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        given = [float(b) for b in values]
    except (TypeError, ValueError):
        raise ValueError(f"{name} is garbled: it must be a sequence of 0 and 1") from None
    if not given:
        raise ValueError(f"{name} is empty")
    if any(b not in (0.0, 1.0) for b in given):
        raise ValueError(f"{name} is garbled: it must hold only 0 and 1")
    return [int(b) for b in given]


def _crossings(t, v, threshold):
    """Times at which the piecewise-linear waveform passes the threshold."""
    side = v >= threshold
    edge = np.nonzero(side[1:] != side[:-1])[0]
    fraction = (threshold - v[edge]) / (v[edge + 1] - v[edge])
    return t[edge] + fraction * (t[edge + 1] - t[edge])


def eye(t, v, ui, t0, threshold=None, bits=None):
    """Eye opening of waveform v(t) folded at ui from t0.

    Returns height_v (vertical opening at the best phase), width_ui (horizontal opening at the
    threshold) and centre_s (middle of the horizontal opening, as a delay after t0 within one UI).
    Ones and zeros are the samples at or above and below the threshold (default the mid level).
    When the pattern is known, bits gives one bit per UI from t0, so that t0 must then be the
    start of bit 0, and the opening is taken about the threshold: twice the smaller distance of
    the ones and the zeros from it. Only then can a closed eye show, as height_v <= 0 and width_ui 0.
    """
    t = _time_axis(t)
    v = _waveform("v", v, t.size)
    ui = _number("ui", ui, positive=True)
    t0 = _number("t0", t0)
    count = int(math.floor((t[-1] - t0) / ui + 1e-9))
    if t0 < t[0] or count < 2:
        raise ValueError("the waveform must cover at least two UIs from t0")
    inside = (t >= t0) & (t <= t0 + count * ui)
    if threshold is None:
        threshold = 0.5 * (v[inside].max() + v[inside].min())
    threshold = _number("threshold", threshold)
    if bits is not None:
        bits = _bit_list("bits", bits)
        if len(bits) < count:
            raise ValueError(f"bits holds {len(bits)} bits but the waveform covers {count} UIs from t0")
        bits = np.array(bits[:count], dtype=bool)

    # fold the waveform into one trace per UI
    phase = np.arange(PHASES) / PHASES
    times = t0 + (np.arange(count)[:, None] + phase[None, :]) * ui
    traces = np.interp(times, t, v)
    ones = np.broadcast_to(bits[:, None], traces.shape) if bits is not None else traces >= threshold

    # vertical opening at every phase, then the best one
    low_of_ones = np.where(ones, traces, np.inf).min(axis=0)
    high_of_zeros = np.where(ones, -np.inf, traces).max(axis=0)
    both = np.isfinite(low_of_ones) & np.isfinite(high_of_zeros)
    if bits is not None:
        opening = np.where(both, 2 * np.minimum(low_of_ones - threshold, threshold - high_of_zeros), -np.inf)
    else:
        opening = np.where(both, low_of_ones - high_of_zeros, -np.inf)
    if not np.any(np.isfinite(opening)):
        raise ValueError("the waveform never crosses the threshold, so it has no eye")
    best = int(np.argmax(opening))
    height = float(opening[best])

    # horizontal opening: nearest crossings either side of every trace's best sample
    centres = t0 + (np.arange(count) + phase[best]) * ui
    decided = ones[:, best]
    if np.any((traces[:, best] >= threshold) != decided) or height <= 0:
        return {"height_v": height, "width_ui": 0.0, "centre_s": float(phase[best] * ui)}
    crossings = _crossings(t, v, threshold)
    after = np.searchsorted(crossings, centres)
    right = np.where(after < crossings.size, crossings[np.minimum(after, crossings.size - 1)] - centres, np.inf)
    left = np.where(after > 0, centres - crossings[np.maximum(after - 1, 0)], np.inf)
    early = min(float(left.min()), ui)
    late = min(float(right.min()), ui)
    centre = (phase[best] * ui + (late - early) / 2) % ui
    return {"height_v": height, "width_ui": min(early + late, ui) / ui, "centre_s": float(centre)}


def compare_bits(sent, received, max_shift):
    """Errors of received against sent at the shift (received lagging when positive) with fewest."""
    sent = _bit_list("sent", sent)
    received = _bit_list("received", received)
    if isinstance(max_shift, bool) or not isinstance(max_shift, numbers.Integral) or max_shift < 0:
        raise ValueError(f"max_shift must be a non-negative integer, got {max_shift!r}")
    if max_shift >= min(len(sent), len(received)):
        raise ValueError(f"max_shift {max_shift} leaves no overlap of {len(sent)} sent and {len(received)} received bits")

    # count errors at every shift, fewest errors first, then the longer overlap, then the smaller shift
    best = None
    for shift in range(-max_shift, max_shift + 1):
        start = max(0, -shift)
        stop = min(len(sent), len(received) - shift)
        pairs = [(sent[i], received[i + shift]) for i in range(start, stop)]
        errors = sum(a != b for a, b in pairs)
        key = (errors, -len(pairs), abs(shift), shift)
        if best is None or key < best[0]:
            best = (key, {"bits": len(pairs), "errors": errors, "shift": shift})
    return best[1]


def sample(t, v, times, threshold):
    """Logic values (1 at or above the threshold) of v(t) at the given times."""
    t = _time_axis(t)
    v = _waveform("v", v, t.size)
    times = _waveform("times", times)
    threshold = _number("threshold", threshold)
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError(f"sample times run from {times.min():.4g} to {times.max():.4g} s, "
                         f"outside the waveform's {t[0]:.4g} to {t[-1]:.4g} s")
    return [int(x) for x in np.interp(times, t, v) >= threshold]


def energy_per_bit(t, currents, volts, t_start, t_stop, bits):
    """Energy per bit (J) drawn from supplies at volts, with currents flowing into the circuit."""
    t = _time_axis(t)
    if currents is None or volts is None:
        raise ValueError("currents and volts are both needed")
    if len(currents) == 0 or len(currents) != len(volts):
        raise ValueError(f"need one voltage per supply current, got {len(currents)} currents and {len(volts)} volts")
    t_start = _number("t_start", t_start)
    t_stop = _number("t_stop", t_stop)
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise ValueError(f"window {t_start:.4g} to {t_stop:.4g} s is empty or outside the waveform")
    if isinstance(bits, bool) or not isinstance(bits, numbers.Integral) or bits <= 0:
        raise ValueError(f"bits must be a positive integer, got {bits!r}")

    # add up supply power, then integrate it over the window
    power = np.zeros_like(t)
    for index, (current, volt) in enumerate(zip(currents, volts)):
        power += _number(f"volts[{index}]", volt) * _waveform(f"currents[{index}]", current, t.size)
    grid = np.concatenate(([t_start], t[(t > t_start) & (t < t_stop)], [t_stop]))
    energy = np.trapezoid(np.interp(grid, t, power), grid)
    return float(energy / bits)


def prbs7(n, seed=0x7F):
    """n bits of the x^7 + x^6 + 1 sequence from a 7-bit seed."""
    if isinstance(n, bool) or not isinstance(n, numbers.Integral) or n < 0:
        raise ValueError(f"n must be a non-negative integer, got {n!r}")
    if isinstance(seed, bool) or not isinstance(seed, numbers.Integral) or not 0 < seed < 128:
        raise ValueError(f"seed must be a non-zero 7-bit integer, got {seed!r}")
    state, out = int(seed), []
    for _ in range(n):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        out.append(bit)
    return out
