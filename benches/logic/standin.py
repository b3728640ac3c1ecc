"""Stand-in receiver with the model's interface, for running the logic bench without model data"""

import math

import numpy as np

UI_S = 500e-12
STROBE_PERIOD = 1e-9
MM_DELAY_S = 5.6e-12


def default_parameters():
    """Linear delay line and a plain eye, typical-corner figures of the architecture."""
    step = 8e-12
    return {
        "ui_s": UI_S,
        "delay_s": [code * step for code in range(256)],
        "pad_to_strobe_s": 400e-12,
        "slicer_sampling_s": 20e-12,
        "odd_lag_s": UI_S,
        "vref_v": [1.2 * (0.52 + 0.006 * code) for code in range(64)],
        "high_v": 1.0,
        "low_v": 0.68,
        "edge_s": 150e-12,
        "slicer_offset_v": 0.0,
    }


class Receiver:
    """A slicer that sees a linear edge between bits, with a delay per code that is linear."""

    def __init__(self, parameters, trace_mm=0.0, seed=0, noise_v=2e-3, jitter_s=1e-12,
                 neighbours=True, offset_even_v=0.0, offset_odd_v=0.0):
        self.parameters = parameters
        self.trace_s = trace_mm * MM_DELAY_S
        self.noise_v = noise_v
        self.jitter_s = jitter_s
        self.offsets = (parameters["slicer_offset_v"] + offset_even_v,
                        parameters["slicer_offset_v"] + offset_odd_v)
        self.random = np.random.default_rng(seed)

    def strobe_time(self, code):
        delay = self.parameters["delay_s"]
        return float(self.parameters["pad_to_strobe_s"] + delay[code] - delay[0])

    def voltage(self, t, bits, t0):
        p = self.parameters
        levels = np.concatenate(([1], np.asarray(bits, dtype=int), [1]))
        position = (np.asarray(t) - t0) / UI_S
        boundary = np.round(position).astype(int)
        left = levels[np.clip(boundary, 0, levels.size - 1)]
        right = levels[np.clip(boundary + 1, 0, levels.size - 1)]
        ramp = np.clip((position - boundary) * UI_S / p["edge_s"] + 0.5, 0.0, 1.0)
        level = left + (right - left) * ramp
        return p["low_v"] + (p["high_v"] - p["low_v"]) * level

    def decide(self, sent_bits, code, vref_a_code, vref_b_code, first_bit_time=0.0):
        p = self.parameters
        bits = [int(b) for b in sent_bits]
        cycles = np.arange(-1, (len(bits) + 1) // 2 + 1)
        even_at = self.strobe_time(code) + p["slicer_sampling_s"]
        odd_at = even_at + p["odd_lag_s"]
        t0 = first_bit_time + self.trace_s
        out = []
        for slicer, start, vref in ((0, even_at, vref_a_code), (1, odd_at, vref_b_code)):
            times = start + cycles * STROBE_PERIOD
            times = times + self.jitter_s * self.random.standard_normal(times.size)
            v = self.voltage(times, bits, t0) + self.noise_v * self.random.standard_normal(times.size)
            threshold = p["vref_v"][vref] + self.offsets[slicer]
            out.append((v > threshold).astype(int).tolist())
        return out[0], out[1]


def load(corner="tt"):
    if corner != "tt":
        raise ValueError("the stand-in has the typical corner only")
    return default_parameters()
