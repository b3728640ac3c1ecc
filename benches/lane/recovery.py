"""Read bits as the logic recovers them"""

import numpy as np

from mulstro import measure, spice

STROBE4_PERIOD = 4e-9
FALLING_EDGE = STROBE4_PERIOD / 2
CHANGE_CLEARANCE = 1e-9

# places in the 8-bit deser4 word, first bit on the wire first
# The odd deser4 files the decision made half a strobe period before the even one's in the same
# slot, so o[k] holds the bit just ahead of e[k].
PLACES = ("o0", "e0", "o1", "e1", "o2", "e2", "o3", "e3")

# change of each output after o0's, by design: each deser4 loads q0 to q3 one strobe period apart
DESIGN_OFFSET = {f"{side}{k}": k * 1e-9 + (0.5e-9 if side == "e" else 0.0) for side in "eo" for k in range(4)}


def transitions(t, v, level, rising_only=False):
    side = v >= level
    edge = np.nonzero((~side[:-1] & side[1:]) if rising_only else (side[1:] != side[:-1]))[0]
    return t[edge] + (level - v[edge]) * (t[edge + 1] - t[edge]) / (v[edge + 1] - v[edge])


def circular_mean(times, period):
    angle = 2 * np.pi * np.asarray(times) / period
    return float(np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi) * period % period)


def bit_phase(t, v, threshold, ui):
    """Time in [0, ui) of the bit boundaries of a data waveform, from its threshold crossings."""
    found = transitions(np.asarray(t), np.asarray(v), threshold)
    if len(found) < 4:
        raise ValueError(f"the data crosses its threshold {len(found)} times, too few to find the bit phase")
    return circular_mean(found % ui, ui)


def wrap(value, period):
    """value folded into (-period/2, period/2]."""
    return (value + period / 2) % period - period / 2


def capture_edges(phases):
    """clk250 edge for each output: the rising edge unless its change lies within 1 ns of it."""
    edges = {}
    for name, phase in phases.items():
        rise = abs(wrap(phase, STROBE4_PERIOD))
        edges[name] = 0.0 if rise >= CHANGE_CLEARANCE else FALLING_EDGE
    return edges


def recover(waves, vdd, start, stop):
    """Bit stream of the read burst between start and stop.

    Each deser4 output is read on the clk250 edge picked for it, realigned to the word it belongs
    to, and put in its fixed place; the stream may then only be shifted as a whole.
    """
    t = waves["time"]
    rises = transitions(t, waves["v(clk250)"], vdd / 2, rising_only=True)
    if len(rises) < 2:
        raise spice.SimulationError("clk250 rose fewer than twice")

    # each output's change phase against clk250, then its capture edge
    phases = {}
    for name in PLACES:
        changes = transitions(t, waves[f"v({name})"], vdd / 2)
        changes = changes[(changes > start) & (changes < stop)]
        if not len(changes):
            raise spice.SimulationError(f"deser4 output {name} never changed during the read burst")
        phases[name] = circular_mean((changes - rises[0]) % STROBE4_PERIOD, STROBE4_PERIOD)
    edges = capture_edges(phases)

    # unwrap every change against o0 with the designed order, so each sample finds its word
    anchor = phases["o0"]
    unwrapped = {name: anchor + DESIGN_OFFSET[name] + wrap(phases[name] - anchor - DESIGN_OFFSET[name], STROBE4_PERIOD)
                 for name in PLACES}

    # sample each output once a clk250 cycle and file the sample under its word
    words = {}
    for name in PLACES:
        times = rises + edges[name]
        times = times[(times > start) & (times < min(stop, t[-1]))]
        for time, bit in zip(times, measure.sample(t, waves[f"v({name})"], times, vdd / 2)):
            word = int(np.floor((time - rises[0] - unwrapped[name]) / STROBE4_PERIOD))
            words.setdefault(word, {})[name] = bit

    # whole words only, in order
    stream = []
    for word in sorted(words):
        if len(words[word]) == len(PLACES):
            stream += [words[word][name] for name in PLACES]
    if not stream:
        raise spice.SimulationError("no whole deser4 word was read during the burst")
    return stream


def max_shift(received, sent):
    """Widest shift of the whole stream that still overlaps every sent bit."""
    return max(1, min(len(received) - len(sent), len(received) - 1, len(sent) - 1))


def compare(sent, received):
    """Errors at the delay of the received stream with fewest, every sent bit compared.

    No shift may leave a sent bit out, so a first bit that no strobe edge reached counts as an
    error instead of shortening the comparison.
    """
    sent, received = [int(bit) for bit in sent], [int(bit) for bit in received]
    if not sent or len(received) < len(sent):
        raise ValueError(f"{len(received)} bits received cannot hold all {len(sent)} sent bits")
    best = None
    for shift in range(len(received) - len(sent) + 1):
        errors = sum(a != b for a, b in zip(sent, received[shift:]))
        if best is None or errors < best["errors"]:
            best = {"bits": len(sent), "errors": errors, "shift": shift}
    return best
