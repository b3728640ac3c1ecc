"""Statistical eye and bathtub"""

import itertools
import math
from dataclasses import dataclass

import numpy as np
from scipy.special import ndtr

from mulstro import measure
from mulstro.model.parameters import JITTER_S, NOISE_V, SUPPLY_JITTER_S
from mulstro.model.response import Response

TARGET_BER = 1e-12
NEAR_BITS = 8
AFTER_BITS = 2
BIN_V = 0.5e-3
PHASE_STEP = 1e-12
PHASE_SPAN = (-0.25, 1.25)


def waveform(parameters, sent_bits, t, neighbour_bits=None, trace_mm=0.0):
    """Slicer-input voltage at times t (s from the pad crossing of bit 0's leading edge), noise and jitter off.

    The line idles high before and after the bits. neighbour_bits, where given, holds the two
    neighbours' bits on the same grid.
    """
    bits = measure._bit_list("sent_bits", sent_bits)
    t = measure._waveform("t", t)
    if neighbour_bits is not None:
        if len(neighbour_bits) != 2:
            raise ValueError("neighbour_bits must hold the bits of two neighbours")
        neighbour_bits = [measure._bit_list(f"neighbour_bits[{n}]", their) for n, their in enumerate(neighbour_bits)]
    return Response(parameters, trace_mm=trace_mm, aperture=False).voltage(t, bits, 0.0, neighbour_bits)


def pulse_parts(rise, fall):
    """Symmetric step S = (R - F) / 2 and the rise-fall asymmetry A = (R + F) / 2."""
    return (rise - fall) / 2, (rise + fall) / 2


def histogram(values, grid):
    """Probability mass of equally likely values on a voltage grid, rows per phase."""
    index = np.clip(np.rint((values - grid[0]) / BIN_V).astype(int), 0, grid.size - 1)
    out = np.zeros((values.shape[1], grid.size))
    rows = np.broadcast_to(np.arange(values.shape[1])[None, :], values.shape)
    np.add.at(out, (rows.ravel(), index.ravel()), 1.0 / values.shape[0])
    return out


def two_point_pmf(cursors):
    """Mass of the sum of independent terms that are 0 or each cursor with equal chance, per phase.

    cursors is shaped (terms, phases); returns (phases, bins) on a grid from the most negative sum.
    """
    low = np.minimum(cursors, 0).sum(axis=0)
    high = np.maximum(cursors, 0).sum(axis=0)
    bins = int(np.ceil((high - low).max() / BIN_V)) + 2
    pmf = np.zeros((cursors.shape[1], bins))
    pmf[:, 0] = 1.0
    offset = np.rint((np.where(cursors < 0, cursors, 0)).sum(axis=0) / BIN_V).astype(int)
    for term in cursors:
        shift = np.rint(np.abs(term) / BIN_V).astype(int)
        moved = np.zeros_like(pmf)
        for phase in range(pmf.shape[0]):
            moved[phase, shift[phase]:] = pmf[phase, :bins - shift[phase]]
        pmf = 0.5 * (pmf + moved)
    return pmf, offset


@dataclass
class StatisticalEye:
    phases: np.ndarray
    grid: np.ndarray
    one: np.ndarray
    zero: np.ndarray

    def error_rate(self, threshold, noise_v=NOISE_V):
        """Bit error rate at each phase for a slicer threshold, with Gaussian noise at the input."""
        if noise_v > 0:
            below = ndtr((threshold - self.grid) / noise_v)
        else:
            below = (self.grid < threshold).astype(float)
        return 0.5 * (self.one @ below + self.zero @ (1 - below))

    def inner_levels(self, floor=1e-15):
        """Lowest one and highest zero with mass above floor, per phase (noise off)."""
        def edge(pmf, lowest):
            seen = pmf > floor
            index = np.argmax(seen, axis=1) if lowest else pmf.shape[1] - 1 - np.argmax(seen[:, ::-1], axis=1)
            return self.grid[index]
        return edge(self.one, True), edge(self.zero, False)


def shifted(pmf, shift):
    """Each row of pmf moved by its own fractional number of bins, its mass split between the two nearest bins.

    Splitting keeps each row's mean exact. Rounding every shift to a whole bin would add up to a
    quarter bin a term, all of one sign for a tail, over a memory of about 80 terms.
    """
    whole = np.floor(shift).astype(int)
    part = (shift - whole)[:, None]
    columns = np.arange(pmf.shape[1])[None, :]
    out = np.zeros_like(pmf)
    for move, weight in ((whole, 1 - part), (whole + 1, part)):
        source = columns - move[:, None]
        inside = (source >= 0) & (source < pmf.shape[1])
        out += weight * np.where(inside, np.take_along_axis(pmf, np.clip(source, 0, pmf.shape[1] - 1), axis=1), 0.0)
    return out


def older_bits_pmf(steps, settled_low):
    """Mass of the older transitions' sum, given the newest of the older bits, per phase.

    steps is shaped (boundaries, phases), oldest boundary first, and holds the symmetric step of a
    transition at each boundary. Each pmf is taken about the settled level of its newest bit (0
    for a one, settled_low for a zero), so it holds only what the tails leave. Returns the pmfs
    for a newest bit of 0 and of 1, and the bin of the level itself.
    """
    # moves about the settled levels: a rise lifts the level by -settled_low, a fall lowers it by as much
    moves = {(0, 1): steps + settled_low, (1, 0): -steps - settled_low}
    middle = 0
    pmf = [np.ones((steps.shape[1], 1)), np.ones((steps.shape[1], 1))]

    # walk from the oldest bit to the newest, each bit a one or a zero with equal chance
    for boundary in range(steps.shape[0]):
        # widen the grid by this bit's largest move, so that no mass falls off
        extra = int(np.ceil(np.abs(moves[0, 1][boundary]).max() / BIN_V)) + 1
        pmf = [np.pad(part, ((0, 0), (extra, extra))) for part in pmf]
        middle += extra
        pmf = [0.5 * (pmf[after] + shifted(pmf[1 - after], moves[1 - after, after][boundary] / BIN_V))
               for after in (0, 1)]
    return pmf, middle


def statistical_eye(parameters, trace_mm=0.0, neighbours=True):
    """Voltage distributions of a sent one and a sent zero at each phase of the bit, from the edge responses.

    Every transition adds the symmetric half of its rising and falling responses over their whole
    memory, and the half in which they differ while the line holds its level, as
    mulstro.model.response.Response does. The nearest bits (eight before, two after) are
    enumerated, and the older ones are summed bit by bit with each bit independent and equally
    likely. A transition nine bits back or older keeps its difference only behind a run of ten
    equal bits, which is left out. The neighbours' bits add the linear pulse of their edges.
    """
    response = Response(parameters, trace_mm=trace_mm, aperture=True)
    ui, step = response.ui, response.step
    phases = np.arange(PHASE_SPAN[0] * ui, PHASE_SPAN[1] * ui + PHASE_STEP / 2, PHASE_STEP)
    grid_axis = np.arange(len(response.curves["dq"][0])) * step
    sym, asym = pulse_parts(*response.curves["dq"])
    settled_low = response.curves["dq"][1][-1]

    def at(curve, n, right=None):
        # evaluate a response launched at boundary n (before bit n) at every phase
        return np.interp(phases - n * ui + response.origin, grid_axis, curve, left=0.0,
                         right=curve[-1] if right is None else right)

    # enumerate the near bits, each transition's difference held until a later edge takes it over
    first = -NEAR_BITS - 1
    indices = np.arange(first, AFTER_BITS + 1)
    patterns = np.array(list(itertools.product((0, 1), repeat=indices.size)))
    changes = np.diff(patterns, axis=1)
    near = changes @ np.array([at(sym, n) for n in indices[1:]]) + parameters["high_v"]
    near += np.where(patterns[:, 0] == 1, 0.0, settled_low)[:, None]
    held = np.ones(near.shape)
    for column in range(changes.shape[1] - 1, -1, -1):
        moved = np.abs(changes[:, column])[:, None]
        boundary = indices[column + 1]
        near += moved * held * at(asym, boundary)[None, :]
        held *= 1 - moved * at(response.progress, boundary, right=1.0)[None, :]
    zero_column = list(indices).index(0)

    # sum the older transitions' symmetric steps, back to where every response has settled
    older = np.arange(-response.memory - int(np.ceil(PHASE_SPAN[1])) - 1, first + 1)
    far, middle = older_bits_pmf(np.array([at(sym, n) for n in older]), settled_low)

    # add the two neighbours' crosstalk
    extra = []
    if neighbours:
        for name in ("nb1", "nb2"):
            x_sym, _ = pulse_parts(*response.curves[name])
            span = np.arange(-int(round(4e-9 / ui)) - 1, AFTER_BITS + 2)
            extra.append(two_point_pmf(np.array([at(x_sym, n) - at(x_sym, n + 1) for n in span])))

    # leave room below for every negative offset, so that no shift wraps
    low = near.min() - BIN_V * middle + BIN_V * sum(offset.min() for _, offset in extra) - 0.05
    high = near.max() + BIN_V * middle + BIN_V * sum(offset.max() + pmf.shape[1] for pmf, offset in extra) + 0.05
    grid = np.arange(low, high + BIN_V, BIN_V)
    classes = []
    for bit in (1, 0):
        mass = np.zeros((phases.size, grid.size))
        # weigh each newest older bit by its share of the patterns of this class
        for newest in (0, 1):
            chosen = (patterns[:, zero_column] == bit) & (patterns[:, 0] == newest)
            part = histogram(near[chosen] - BIN_V * middle, grid) * 0.5
            mass += np.stack([np.convolve(row, tail)[:grid.size] for row, tail in zip(part, far[newest])])
        # convolve by direct sums, since FFT rounding would leave a floor near 1e-16 in the tails
        for pmf, offset in extra:
            mass = np.stack([np.roll(np.convolve(row, part)[:grid.size], shift)
                             for row, part, shift in zip(mass, pmf, offset)])
        classes.append(mass)
    return StatisticalEye(phases, grid, classes[0], classes[1])


def timing_kernel(step_s, dither_s, jitter_s=JITTER_S, supply_jitter_s=SUPPLY_JITTER_S):
    """Weights over phase offsets for random jitter, a code that dithers by one step either way and a bounded supply term.

    The supply term sits at its two peaks with equal weight (dual-Dirac), since a bounded
    noise does most harm at its peaks.
    """
    reach = int(math.ceil((8 * jitter_s + dither_s + supply_jitter_s) / step_s))
    offsets = np.arange(-reach, reach + 1) * step_s
    kernel = np.zeros(offsets.size)
    for shift in (-dither_s, 0.0, dither_s):
        for supply in (-supply_jitter_s, supply_jitter_s):
            if jitter_s > 0:
                kernel += np.exp(-0.5 * ((offsets - shift - supply) / jitter_s) ** 2)
            else:
                kernel[np.argmin(np.abs(offsets - shift - supply))] += 1.0
    return kernel / kernel.sum()


def bathtub(eye, threshold, dither_s, noise_v=NOISE_V, jitter_s=JITTER_S, supply_jitter_s=SUPPLY_JITTER_S):
    """Error rate against sampling phase with noise, random jitter, the code's dither and the supply term."""
    rate = eye.error_rate(threshold, noise_v)
    kernel = timing_kernel(PHASE_STEP, dither_s, jitter_s, supply_jitter_s)
    padded = np.concatenate((np.full(kernel.size, rate[0]), rate, np.full(kernel.size, rate[-1])))
    return np.convolve(padded, kernel, mode="same")[kernel.size:-kernel.size]


def margins(phases, rate, sampling_phase, ui, target=TARGET_BER):
    """Distances from the sampling phase to the first phases either side where the rate exceeds target."""
    if not phases[0] <= sampling_phase <= phases[-1]:
        raise ValueError(f"sampling phase {sampling_phase:.4g} s lies outside the bathtub")
    here = int(np.argmin(np.abs(phases - sampling_phase)))
    if rate[here] > target:
        return {"left_ui": 0.0, "right_ui": 0.0, "margin_ui": 0.0, "opening_ui": 0.0}
    bad = rate > target
    left = np.nonzero(bad[:here])[0]
    right = np.nonzero(bad[here:])[0]
    left_edge = phases[left[-1]] if left.size else phases[0]
    right_edge = phases[here + right[0]] if right.size else phases[-1]
    left_ui = (sampling_phase - left_edge) / ui
    right_ui = (right_edge - sampling_phase) / ui
    return {"left_ui": left_ui, "right_ui": right_ui, "margin_ui": min(left_ui, right_ui),
            "opening_ui": (right_edge - left_edge) / ui}
