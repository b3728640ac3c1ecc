"""Strobe bench measurement checks"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location("strobe_bench", Path(__file__).resolve().parents[1] / "benches/strobe/strobe.py")
strobe = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(strobe)

VDD = 1.2
EDGE = 40e-12
FIRST_RISE = 1.4e-9


def square(t, rises, high_time, low=0.0, high=VDD):
    """Trapezoid clock rising at each of rises and high for high_time, measured at mid-swing."""
    v = np.full_like(t, low)
    for rise in rises:
        up = np.clip((t - rise + EDGE / 2) / EDGE, 0, 1)
        down = np.clip((t - rise - high_time + EDGE / 2) / EDGE, 0, 1)
        v = np.maximum(v, low + (high - low) * (up - down))
    return v


SHARES = {"gate": 0.10e-9, "distribution": 0.08e-9, "cell0_half": 0.17e-9, "fine": 0.12e-9}
INVERTED = {"cell0_half"}


def bench_waves(delay=0.7e-9, first_lag=0.0, duty_true=0.5, duty_complement=0.5, skew=0.0, odd_reset=VDD,
                rx_delay=0.15e-9, shares=None):
    """Waves as the bench saves them: pads, DQS receiver, both phases, StrongARM outputs and decisions."""
    t = np.arange(0, 12e-9, 2e-12)
    pad_rises = FIRST_RISE + strobe.PERIOD * np.arange(strobe.CYCLES)
    pad_t = square(t, pad_rises, strobe.PERIOD / 2, low=0.45, high=1.15)
    pad_c = 1.6 - pad_t
    strobe_rises = pad_rises + delay
    strobe_rises[0] += first_lag
    true = square(t, strobe_rises, duty_true * strobe.PERIOD)
    complement_rises = strobe_rises + duty_true * strobe.PERIOD + skew
    complement = square(t, np.concatenate([[0.0], complement_rises]), duty_complement * strobe.PERIOD)
    complement[t < strobe_rises[0]] = VDD

    # each StrongARM holds both outputs high while its clock is low and pulls one low while it is high
    even_on = VDD - true
    odd_on = np.where(complement > VDD / 2, 0.0, odd_reset)
    return {"time": t, "v(dqs_t_pad)": pad_t, "v(dqs_c_pad)": pad_c, "v(strobe)": true, "v(strobe_b)": complement,
            "v(xeven.op)": np.full_like(t, VDD), "v(xeven.on)": even_on,
            "v(xodd.op)": np.full_like(t, VDD), "v(xodd.on)": odd_on,
            "v(even_q)": np.full_like(t, VDD), "v(odd_q)": np.zeros_like(t),
            **block_waves(t, pad_rises, rx_delay, shares or SHARES)}


def block_waves(t, pad_rises, rx_delay, shares):
    """Each block's end node, the cell's output inverted, with the pads' edges delayed by the sums so far."""
    nodes = dict(strobe.BLOCKS)
    waves = {nodes["rx"]: square(t, pad_rises + rx_delay, strobe.PERIOD / 2)}
    lag = rx_delay
    for name in ("gate", "distribution", "cell0_half", "fine"):
        lag += shares[name]
        wave = square(t, pad_rises + lag, strobe.PERIOD / 2)
        waves[nodes[name]] = VDD - wave if name in INVERTED else wave
    return waves


def test_delay_and_first_edge_lag():
    result = strobe.figures(bench_waves(delay=0.7e-9, first_lag=50e-12), VDD, FIRST_RISE)
    print({name: result[name] for name in ("pad_to_strobe_s", "first_edge_lag_s")})
    assert result["pad_to_strobe_s"] == pytest.approx(0.7e-9, abs=3e-12)
    assert result["first_edge_lag_s"] == pytest.approx(50e-12, abs=3e-12)


def test_receiver_delay_from_the_pads():
    result = strobe.figures(bench_waves(rx_delay=0.21e-9), VDD, FIRST_RISE)
    assert result["pad_to_rx_s"] == pytest.approx(0.21e-9, abs=3e-12)


@pytest.mark.parametrize("duties", [(0.42, 0.58), (0.58, 0.42)])
def test_duty_of_each_phase_in_both_orders(duties):
    result = strobe.figures(bench_waves(duty_true=duties[0], duty_complement=duties[1]), VDD, FIRST_RISE)
    print(duties, result["duty_true"], result["duty_complement"])
    assert result["duty_true"] == pytest.approx(duties[0], abs=0.005)
    assert result["duty_complement"] == pytest.approx(duties[1], abs=0.005)
    assert not strobe.passes(result, VDD)


def test_balanced_phases_pass():
    result = strobe.figures(bench_waves(), VDD, FIRST_RISE)
    assert result["slicers_reset"]
    assert result["phase_skew_s"] == pytest.approx(0.0, abs=3e-12)
    assert strobe.passes(result, VDD)


def test_complement_skew_sign():
    result = strobe.figures(bench_waves(skew=30e-12), VDD, FIRST_RISE)
    assert result["phase_skew_s"] == pytest.approx(30e-12, abs=3e-12)


def test_swing_short_of_the_rails_fails():
    waves = bench_waves()
    waves["v(strobe_b)"] = 0.3 + 0.75 * waves["v(strobe_b)"]
    result = strobe.figures(waves, VDD, FIRST_RISE)
    print(result["swing_low_v_complement"], result["swing_high_v_complement"])
    assert result["swing_low_v_complement"] == pytest.approx(0.3, abs=0.01)
    assert result["swing_high_v_complement"] == pytest.approx(1.2, abs=0.01)
    assert result["swing_low_v"] == pytest.approx(0.3, abs=0.01)
    assert not strobe.passes(result, VDD)


def test_slicer_that_never_resets_is_caught():
    result = strobe.figures(bench_waves(odd_reset=0.4), VDD, FIRST_RISE)
    print(result["reset_even_v"], result["reset_odd_v"])
    assert result["reset_even_v"] == pytest.approx(VDD, abs=0.01)
    assert result["reset_odd_v"] == pytest.approx(0.4, abs=0.01)
    assert not result["slicers_reset"]


def test_missing_or_garbled_waves_fail():
    waves = bench_waves()
    del waves["v(strobe_b)"]
    with pytest.raises(KeyError):
        strobe.figures(waves, VDD, FIRST_RISE)
    flat = bench_waves()
    flat["v(strobe)"] = np.zeros_like(flat["time"])
    with pytest.raises(ValueError):
        strobe.figures(flat, VDD, FIRST_RISE)


def test_deck_ties_the_code_and_loads_both_phases(tmp_path):
    header = "* corner\n.param vdd=1.2\n.param vddq=1.2\n"
    text = strobe.deck(header, tmp_path / "cells.spice", 0b10000001, 1.2, tmp_path / "channel3.sp")
    path = [line for line in text.splitlines() if line.startswith("xpath ")][0]
    print(path)
    assert path.split()[4:12] == ["vdd", "0", "0", "0", "0", "0", "0", "vdd"]
    assert "xeven dq_high ref strobe " in text and "xodd dq_low ref strobe_b " in text
    assert "xdeseven even_q strobe_b " in text and "xdesodd odd_q strobe " in text


def deser_waves(bits, garbage=None, vdd=VDD):
    """Deser4 outputs as the circuit loads them: o_k 1.3 ns and e_k 1.8 ns after strobe4 rises, k ns apart.

    garbage names an output that the first strobe edge of the burst loads with a preamble decision.
    """
    from benches.review import isolated as review

    t = np.arange(0, 30e-9, 5e-12)
    first = 2e-9
    strobe4 = np.where(((t - first) % 4e-9) < 2e-9, vdd, 0.0)
    strobe4[t < first] = 0.0
    waves = {"time": t, "v(strobe4)": strobe4}
    loads = {name: first + review.FIRST_LOAD + 0.5e-9 * place for place, name in enumerate(review.PLACES)}
    for place, name in enumerate(review.PLACES):
        level = np.full_like(t, vdd * (1 - bits[place]))
        if name == garbage:
            level[t >= first + 0.3e-9] = vdd * bits[place]
        for word in range(len(bits) // 8):
            level[t >= loads[name] + word * 4e-9] = vdd * bits[8 * word + place]
        waves[f"v({name})"] = level
    return waves


def test_isolated_read_recovery_ignores_a_preamble_write():
    from benches.review import isolated as review
    from mulstro import measure

    bits = measure.prbs7(40, seed=0x4C)
    received = review.recover(deser_waves(bits, garbage="o1"), VDD)
    found = measure.compare_bits(bits, received, max_shift=len(received) - 16)
    print("received", "".join(map(str, received)), found)
    assert found["errors"] == 0 and found["shift"] == 0 and found["bits"] >= 32


def test_isolated_read_recovery_catches_a_swapped_pair():
    from benches.review import isolated as review
    from mulstro import measure

    bits = measure.prbs7(40, seed=0x4C)
    waves = deser_waves(bits)
    waves["v(o1)"], waves["v(e1)"] = waves["v(e1)"], waves["v(o1)"]
    received = review.recover(waves, VDD)
    found = measure.compare_bits(bits, received, max_shift=len(received) - 16)
    print("received", "".join(map(str, received)), found)
    assert found["errors"] > 0


@pytest.mark.parametrize("shares", [SHARES, {"gate": 0.05e-9, "distribution": 0.2e-9, "cell0_half": 0.09e-9,
                                             "fine": 0.21e-9}])
def test_block_split_adds_up_to_the_path(shares):
    result = strobe.figures(bench_waves(delay=0.9e-9, rx_delay=0.19e-9, shares=shares), VDD, FIRST_RISE)
    found = {name: result[f"block_{name}_s"] for name, _ in strobe.BLOCKS}
    print(found)
    assert found["rx"] == pytest.approx(0.19e-9, abs=3e-12)
    for name, share in shares.items():
        assert found[name] == pytest.approx(share, abs=3e-12)
    assert found["phases"] == pytest.approx(0.9e-9 - 0.19e-9 - sum(shares.values()), abs=3e-12)
    assert sum(found.values()) == pytest.approx(result["pad_to_strobe_s"], abs=1e-12)


def test_block_split_with_a_missing_or_stuck_node_fails():
    waves = bench_waves()
    del waves["v(xpath.line_in)"]
    with pytest.raises(ValueError):
        strobe.figures(waves, VDD, FIRST_RISE)
    stuck = bench_waves()
    stuck["v(xpath.delayed)"] = np.full_like(stuck["time"], VDD)
    with pytest.raises(ValueError):
        strobe.figures(stuck, VDD, FIRST_RISE)


CELLS = """** sch_path: a.sch
.subckt delay_coarse in next vdd vss
XM1 next in vss vss sg13_lv_nmos w=0.4u l=0.13u
.ends
** sch_path: b.sch
.subckt delay_fine in out vdd vss
XM1 out in vss vss sg13_lv_nmos w=0.4u l=0.13u
.ends
"""


def test_extracted_cell_replaces_its_schematic(tmp_path):
    drawn = tmp_path / "delay_coarse.spice"
    drawn.write_text("* delay_coarse, extracted\n.subckt delay_coarse in next vdd vss\nX0 next in vss vss "
                     "sg13_lv_nmos w=0.2u l=0.13u\nCw0 next vss 1e-16\n.ends delay_coarse\n")
    text = strobe.swap_cells(CELLS, [drawn])
    print(text)
    assert strobe.subckt_names(text) == ["delay_fine", "delay_coarse"]
    assert "w=0.4u" in text.split(".subckt delay_fine")[1] and "Cw0 next vss" in text
    assert "XM1 next in" not in text


def test_missing_or_unknown_extracted_cell_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        strobe.swap_cells(CELLS, [tmp_path / "delay_coarse.spice"])
    other = tmp_path / "slicer.spice"
    other.write_text(".subckt slicer a b\n.ends\n")
    with pytest.raises(ValueError):
        strobe.swap_cells(CELLS, [other])
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(ValueError):
        strobe.swap_cells(CELLS, [empty])
