"""Receiver model: strobe timing and slicer decisions"""

import math
import numbers

import numpy as np

from mulstro import measure
from mulstro.model.parameters import JITTER_S, NOISE_V, SUPPLY_JITTER_S, ParameterError
from mulstro.model.response import Response

STROBE_PERIOD = 1e-9
NEIGHBOUR_SEEDS = (0x5A, 0x2B)


def code_check(name, value, top):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or not 0 <= value <= top:
        raise ValueError(f"{name} must be an integer from 0 to {top}, got {value!r}")
    return int(value)


class Receiver:
    """One DQ's two slicers behind its own strobe delay line.

    Times are seconds from the DQS pad crossing that launches bit 0. The DQ trace is trace_mm
    longer than the strobe's (shorter when negative). Each decision adds random noise (noise_v rms)
    at the slicer input and random jitter (jitter_s rms) to its strobe edge, from a generator seeded
    with seed. The two neighbours carry PRBS7 of their own seeds unless neighbours is False. The
    bounded supply-induced jitter (supply_jitter_s peak) enters the bathtub only.
    """

    def __init__(self, parameters, trace_mm=0.0, seed=0, noise_v=NOISE_V, jitter_s=JITTER_S,
                 neighbours=True, offset_even_v=0.0, offset_odd_v=0.0, supply_jitter_s=SUPPLY_JITTER_S):
        if not isinstance(parameters, dict) or "delay_s" not in parameters:
            raise ParameterError("parameters must come from mulstro.model.parameters.load or generate")
        for name, value in (("trace_mm", trace_mm), ("noise_v", noise_v), ("jitter_s", jitter_s),
                            ("offset_even_v", offset_even_v), ("offset_odd_v", offset_odd_v),
                            ("supply_jitter_s", supply_jitter_s)):
            if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
                raise ValueError(f"{name} must be a finite number, got {value!r}")
        if noise_v < 0 or jitter_s < 0 or supply_jitter_s < 0:
            raise ValueError("noise_v, jitter_s and supply_jitter_s must not be negative")
        self.parameters = parameters
        self.trace_mm = float(trace_mm)
        self.noise_v = float(noise_v)
        self.jitter_s = float(jitter_s)
        self.supply_jitter_s = float(supply_jitter_s)
        self.neighbours = bool(neighbours)
        self.offsets = (parameters["slicer_offset_v"] + offset_even_v, parameters["slicer_offset_v"] + offset_odd_v)
        self.random = np.random.default_rng(seed)
        self.response = Response(parameters, trace_mm=trace_mm, aperture=True)

    # strobe timing

    def strobe_time(self, code):
        """Rising strobe crossing after the DQS pad crossing, at a delay code."""
        code = code_check("code", code, 255)
        delay = self.parameters["delay_s"]
        return float(self.parameters["pad_to_strobe_s"] + delay[code] - delay[0])

    def sampling_times(self, code):
        """Effective sampling instants of the even and odd slicers for DQS cycle 0."""
        even = self.strobe_time(code) + self.parameters["slicer_sampling_s"]
        return even, even + self.parameters["odd_lag_s"]

    def data_start(self, first_bit_time):
        """Pad crossing of bit 0's leading edge, DQ and strobe traces equal."""
        return first_bit_time + self.parameters["dq_minus_dqs_s"]

    def threshold(self, slicer, vref_code):
        code = code_check("vref code", vref_code, 63)
        return float(self.parameters["vref_v"][code] + self.offsets[slicer])

    # slicer decisions

    def neighbour_bits(self, count):
        if not self.neighbours:
            return None
        return [measure.prbs7(count, seed=seed) for seed in NEIGHBOUR_SEEDS]

    def slice(self, times, bits, t0, threshold, neighbours=None):
        """Decisions at the given strobe instants, with the stated noise and jitter."""
        times = np.asarray(times, dtype=float)
        jittered = times + self.jitter_s * self.random.standard_normal(times.size)
        v = self.response.voltage(jittered, bits, t0, neighbours)
        v = v + self.noise_v * self.random.standard_normal(times.size)
        return (v > threshold).astype(int)

    def decide(self, sent_bits, code, vref_a_code, vref_b_code, first_bit_time=0.0):
        """Even and odd slicer decisions for every DQS cycle of a read burst.

        The burst has one toggling preamble cycle, a cycle for each two bits and one postamble
        cycle, so element k of each list comes from DQS cycle k - 1. The line idles high before
        and after the bits.
        """
        bits = measure._bit_list("sent_bits", sent_bits)
        code = code_check("code", code, 255)
        return self.decide_cycles(bits, [code] * self.cycle_count(bits), vref_a_code, vref_b_code, first_bit_time)

    @staticmethod
    def cycle_count(bits):
        """DQS cycles of a burst: one preamble cycle, one a two bits, one postamble cycle."""
        return (len(bits) + 1) // 2 + 2

    def decide_cycles(self, sent_bits, codes, vref_a_code, vref_b_code, first_bit_time=0.0):
        """As decide, with its own delay code for every DQS cycle (as a code register stepping mid-burst)."""
        bits = measure._bit_list("sent_bits", sent_bits)
        if isinstance(first_bit_time, bool) or not isinstance(first_bit_time, numbers.Real) \
                or not math.isfinite(first_bit_time):
            raise ValueError(f"first_bit_time must be a finite number, got {first_bit_time!r}")
        if len(codes) != self.cycle_count(bits):
            raise ValueError(f"codes holds {len(codes)} codes for {self.cycle_count(bits)} DQS cycles")
        times = np.array([self.sampling_times(code_check("code", code, 255)) for code in codes])
        cycles = np.arange(-1, len(codes) - 1) * STROBE_PERIOD
        t0 = self.data_start(first_bit_time)
        neighbours = self.neighbour_bits(len(bits))
        even = self.slice(times[:, 0] + cycles, bits, t0, self.threshold(0, vref_a_code), neighbours)
        odd = self.slice(times[:, 1] + cycles, bits, t0, self.threshold(1, vref_b_code), neighbours)
        return even.tolist(), odd.tolist()
