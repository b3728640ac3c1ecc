"""Training sampler with batched draws"""

import copy

import numpy as np

from mulstro.model.aligner import CYCLES_PER_CAPTURE, PRBS_PERIOD, RISING, TrainingSampler

BATCH_CAPTURES = 512
DRAWS = 4 * CYCLES_PER_CAPTURE


class BatchSampler(TrainingSampler):
    """TrainingSampler that gives exactly the same decisions, at a fraction of the cost.

    A capture takes its sixteen normal values (noise and jitter of the even slicer, then of the odd
    one) from a block drawn ahead, which leaves the generator's sequence unchanged, and reads the
    crosstalk from a row extended past the PRBS period instead of a modulo index. Every sum is
    formed in the base class's order, so each decision is bit for bit the same.
    """

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self._prepare()

    def _prepare(self):
        # keep plain lists, since Python floats add in the same IEEE order far faster on four values
        self._level = [list(map(float, level)) for level in self.level]
        self._slope_jitter = [list(map(float, np.asarray(slope) * self.receiver.jitter_s)) for slope in self.slope]
        self._crosstalk = [[list(map(float, row)) + list(map(float, row[:CYCLES_PER_CAPTURE])) for row in rows]
                           for rows in self.crosstalk]
        self._draws = []
        self._next = 0

    def reseeded(self, seed):
        """A sampler on the same tables with a fresh generator, as TrainingSampler(..., seed=seed) gives."""
        twin = copy.copy(self)
        twin.random = np.random.default_rng(seed)
        twin._draws = []
        twin._next = 0
        return twin

    def capture(self, codes, cycle):
        if self._next == len(self._draws):
            draws = self.random.standard_normal(DRAWS * BATCH_CAPTURES).reshape(BATCH_CAPTURES, 2, 2, -1)
            noise = (self.receiver.noise_v * draws[:, :, 0]).tolist()
            self._draws = list(zip(noise, draws[:, :, 1].tolist()))
            self._next = 0
        noise, jitter = self._draws[self._next]
        self._next += 1
        first = cycle % PRBS_PERIOD
        out = []
        for slicer in (0, 1):
            level = self._level[slicer]
            crosstalk = self._crosstalk[slicer]
            slope = self._slope_jitter[slicer]
            threshold = self.thresholds[slicer]
            out.append([int(level[code] + crosstalk[code][first + n] + noise[slicer][n]
                            + slope[code] * jitter[slicer][n] > threshold) for n, code in enumerate(codes)])
        return out

    def edge_code(self, slicer, kind, near):
        margin = self.level[slicer] - self.thresholds[slicer]
        want = 1 if (kind == RISING) == (slicer == 0) else -1
        codes = self.codes[:-1]
        a, b = margin[codes], margin[codes + 1]
        with np.errstate(invalid="ignore"):
            crossed = (a < 0) & (0 <= b) if want > 0 else (a >= 0) & (0 > b)
        if not crossed.any():
            return None
        found = codes[crossed] + a[crossed] / (a[crossed] - b[crossed])
        return found[int(np.argmin(np.abs(found - near)))]
