"""Edge responses at the slicer input"""

import math

import numpy as np
import skrf

from mulstro import channel

INVERSE_LIMIT = 10e9
NEIGHBOURS = ("nb1", "nb2")


def trace_filter(freqs, trace_mm):
    """Transfer of trace_mm of board trace between its own characteristic impedances, from the channel's line model."""
    part = channel.line(channel.TRACE_RS, channel.TRACE_TAND)
    freqs = np.maximum(freqs, 1e6)
    w = 2 * math.pi * freqs
    z = part.skin_impedance(w) + 1j * w * part.l_ext
    y = part.dielectric_admittance(w) + 1j * w * part.c_inf
    impedance = np.sqrt(z / y)
    media = skrf.media.DefinedGammaZ0(frequency=skrf.Frequency.from_f(freqs, unit="Hz"),
                                      gamma=np.sqrt(z * y) * 1e3, z0_port=impedance, z0=impedance)

    # ABCD holds no port normalisation; a line driven and loaded in its own impedance passes 1 / (A + B / Zc)
    abcd = media.line(abs(trace_mm) * 1e-3, unit="m").a
    through = 1 / (abcd[:, 0, 0] + abcd[:, 0, 1] / impedance)
    if trace_mm >= 0:
        return through

    # undo the loss for a shorter trace, held above 10 GHz where the edges carry no energy
    inverse = 1 / through
    limit = np.abs(inverse[np.searchsorted(freqs, INVERSE_LIMIT) - 1])
    return inverse * np.minimum(1.0, limit / np.abs(inverse))


def retrace(response, step, trace_mm, lead):
    """Step response after trace_mm more of board trace, with lead seconds of zeros put in front."""
    pad = int(round(lead / step))
    impulse = np.diff(np.concatenate((np.zeros(pad + 1), response)))
    size = 1 << int(math.ceil(math.log2(4 * impulse.size)))
    freqs = np.fft.rfftfreq(size, step)
    spectrum = np.fft.rfft(impulse, size) * trace_filter(freqs, trace_mm)
    spectrum[0] = np.sum(impulse)
    out = np.cumsum(np.fft.irfft(spectrum, size)[:impulse.size])
    out[-1] = response[-1]
    return out


def box(response, step, width):
    """Mean of the response over a window of the given width centred on each point."""
    count = max(1, int(round(width / step)))
    if count == 1:
        return response.copy()
    half = count // 2
    padded = np.concatenate((np.full(half, response[0]), response, np.full(count - half, response[-1])))
    sums = np.cumsum(np.concatenate(([0.0], padded)))
    return (sums[count:count + response.size] - sums[:response.size]) / count


def progress(rise, fall, done):
    """How far a DQ edge has gone, from 0 before it to 1 from the point done (an index) on.

    An edge counts as done one UI after its pad crossing, because the slow tail after that is
    still moving when the next edge comes.
    """
    step = (rise - fall) / 2
    return np.clip(step / step[done], 0.0, 1.0)


class Response:
    """Slicer-input voltage built edge by edge from the DQ's own and the neighbours' edge responses.

    Times are seconds from the pad crossing of the first bit's leading edge. Each DQ transition
    adds the symmetric half of its rising and falling responses, (R - F) / 2 with its sign, over
    the whole memory. The other half, (R + F) / 2, in which the rise and the fall differ, lasts
    while the line holds the level that the transition set, and each later edge hands it over as
    it goes. The transistor lane shows the rise-fall difference of the tails only behind the
    latest edge (doc/notes/model-polarity.md).
    """

    def __init__(self, parameters, trace_mm=0.0, aperture=False):
        self.ui = parameters["ui_s"]
        self.step = parameters["step_s"]
        self.high = parameters["high_v"]
        self.origin = parameters["pad_delay_s"]
        curves = {"dq": (parameters["rise_v"], parameters["fall_v"])}
        for name in NEIGHBOURS:
            curves[name] = (parameters[f"{name}_rise_v"], parameters[f"{name}_fall_v"])

        # move the DQ trace against the strobe's by the line model
        if trace_mm:
            lead = max(0.0, -trace_mm) * channel.DELAY * 1.5
            curves = {name: tuple(retrace(np.asarray(c), self.step, trace_mm, lead) for c in pair)
                      for name, pair in curves.items()}
            self.origin += lead

        # average over the slicer's aperture
        if aperture:
            width = parameters["slicer_aperture_s"] / 0.8
            curves = {name: tuple(box(np.asarray(c), self.step, width) for c in pair) for name, pair in curves.items()}
        self.curves = {name: (np.asarray(rise, float), np.asarray(fall, float))
                       for name, (rise, fall) in curves.items()}
        self.progress = progress(*self.curves["dq"], int(round((self.origin + self.ui) / self.step)))
        self.length = self.step * (len(parameters["rise_v"]) - 1)
        self.memory = int(math.ceil(self.length / self.ui))
        if self.memory < 3:
            raise ValueError("edge responses are shorter than three UI")

    def edges(self, name, t, bits, t0):
        """Sum of the edge responses of one signal at times t, 0 while it idles high."""
        rise, fall = self.curves[name]
        t = np.asarray(t, dtype=float)
        levels = np.concatenate(([1], np.asarray(bits, dtype=int), [1]))
        boundaries = levels.size - 1
        changes = np.diff(levels)
        # count every edge whose source has started, origin seconds before its pad crossing
        last = np.floor((t - t0 + self.origin) / self.ui).astype(int)

        # start from the settled level
        oldest = np.clip(last - self.memory, -1, boundaries - 1)
        total = np.where(levels[oldest + 1] == 1, 0.0, fall[-1])

        # add each remembered transition, the newest first, so that each hands over its elders' difference
        grid = np.arange(rise.size) * self.step
        symmetric, difference = (rise - fall) / 2, (rise + fall) / 2
        held = np.ones(t.shape)
        for back in range(self.memory):
            n = last - back
            valid = (n >= 0) & (n < boundaries)
            change = np.where(valid, changes[np.clip(n, 0, boundaries - 1)], 0)
            tau = t - (t0 + n * self.ui) + self.origin
            step = np.interp(tau, grid, symmetric, left=0.0, right=symmetric[-1])
            apart = np.interp(tau, grid, difference, left=0.0, right=difference[-1])

            # a neighbour's crosstalk keeps both of its responses whole
            if name == "dq":
                total = total + change * step + np.abs(change) * held * apart
                held = held * (1 - np.abs(change) * np.interp(tau, grid, self.progress, left=0.0, right=1.0))
            else:
                total = total + change * step + np.abs(change) * apart
        return total

    def voltage(self, t, bits, t0=0.0, neighbours=None):
        """Slicer-input voltage at times t for the DQ bits and, where given, the two neighbours' bits."""
        v = self.high + self.edges("dq", t, bits, t0)
        for name, their in zip(NEIGHBOURS, neighbours or ()):
            if their is not None:
                v = v + self.edges(name, t, their, t0)
        return v
