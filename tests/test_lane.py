"""Lane bench measurement helpers"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.lane import lane, recovery  # noqa: E402
from mulstro import measure, spice  # noqa: E402

VDD = 1.2


def ramp_wave():
    t = np.linspace(0, 4e-9, 4001)
    v = np.interp(t, [0, 1e-9, 2e-9, 3e-9, 4e-9], [0, 1.2, 1.2, 0, 0])
    return t, v


def test_crossings_find_each_edge_once():
    t, v = ramp_wave()
    rising = lane.crossings(t, v, 0.3)
    falling = lane.crossings(t, v, 0.3, rising=False)
    print("rising", rising, "falling", falling)
    assert rising == pytest.approx([0.25e-9], abs=1e-12)
    assert falling == pytest.approx([2.75e-9], abs=1e-12)


def deserialised_waves(bits, strobe_start=3.3e-9, clock_phase=0.0, names=recovery.PLACES):
    """deser4 outputs as the design loads them: bit 8w + i goes to place i of word w.

    Each place changes at its designed offset in the 4 ns word, half a strobe period after its
    decision; clk250 rises every 4 ns. names gives the node that carries each place, so a wiring
    slip can be made.
    """
    t = np.arange(0, strobe_start + len(bits) * 0.5e-9 + 8e-9, 5e-12)
    waves = {"time": t, "v(clk250)": np.where(((t - clock_phase) % 4e-9) < 2e-9, VDD, 0.0)}
    levels = {name: np.zeros_like(t) for name in recovery.PLACES}
    for index, bit in enumerate(bits):
        word, place = divmod(index, 8)
        name = recovery.PLACES[place]
        change = strobe_start + 4e-9 * word + recovery.DESIGN_OFFSET[name] + 0.5e-9
        levels[name][t >= change] = VDD * bit
    for place, node in zip(recovery.PLACES, names):
        waves[f"v({node})"] = levels[place]
    return waves


@pytest.mark.parametrize("clock_phase", [0.0, 0.7e-9, 1.9e-9, 3.1e-9])
def test_recover_reads_every_bit_at_any_clock_phase(clock_phase):
    bits = measure.prbs7(96, seed=0x35)
    waves = deserialised_waves(bits, clock_phase=clock_phase)
    got = recovery.recover(waves, VDD, 3e-9, waves["time"][-1])
    found = recovery.compare(bits, got)
    print("clock phase", clock_phase, "recovered", len(got), "bits:", found)
    assert found["errors"] == 0
    assert found["bits"] == len(bits)


def test_recover_shifts_the_stream_as_a_whole():
    bits = measure.prbs7(96, seed=0x35)
    waves = deserialised_waves([1, 0, 1] + bits)
    got = recovery.recover(waves, VDD, 3e-9, waves["time"][-1])
    found = recovery.compare(bits, got)
    print("recovered after a three-bit lead:", found)
    assert found["errors"] == 0 and found["shift"] % 8 == 3


@pytest.mark.parametrize("pair", [("e1", "e2"), ("e0", "o0"), ("o2", "o3")])
def test_recover_catches_a_swapped_pair(pair):
    bits = measure.prbs7(96, seed=0x35)
    names = list(recovery.PLACES)
    first, second = names.index(pair[0]), names.index(pair[1])
    names[first], names[second] = names[second], names[first]
    waves = deserialised_waves(bits, names=names)
    got = recovery.recover(waves, VDD, 3e-9, waves["time"][-1])
    found = recovery.compare(bits, got)
    print("swapped", pair, found)
    assert found["errors"] > 0


def test_read_data_begin_unlike_the_idle_line():
    bits = lane.read_data_bits(128)
    print("first read bits", bits[:8])
    assert bits[0] == 0
    assert [1 - bit for bit in bits] == measure.prbs7(128, seed=lane.READ_SEED)


def test_read_data_take_either_polarity(monkeypatch):
    monkeypatch.delenv("MULSTRO_READ_DATA", raising=False)
    prbs = measure.prbs7(16, seed=lane.READ_SEED)
    assert lane.read_data_bits(16, "prbs") == prbs
    assert lane.read_data_bits(16, "complement") == [1 - bit for bit in prbs]
    monkeypatch.setenv("MULSTRO_READ_DATA", "prbs")
    assert lane.read_data_bits(16) == prbs
    with pytest.raises(ValueError):
        lane.read_data_bits(16, "inverted")
    monkeypatch.setenv("MULSTRO_READ_DATA", "garbled")
    with pytest.raises(ValueError):
        lane.read_data_bits(16)


def test_neighbours_lead_by_the_bits_their_drivers_send_before_the_read():
    plan = lane.read_plan()
    lead = lane.neighbour_lead(plan)

    # the DRAM drives from 1 ns (2 UI) after its grid starts, and the data follow 12 UI into it
    assert lead == 10
    plain, early = lane.neighbour_read_bits(plan), lane.neighbour_read_bits(plan, lead)
    for ours, theirs in zip(plain, early):
        assert len(theirs) == len(ours) + lead
        assert theirs[lead:] == ours


@pytest.mark.parametrize("lost", [2, 4])
def test_recover_counts_a_lost_first_bit(lost):
    bits = lane.read_data_bits(96)

    # the preamble's decisions of the idle line fill a word with ones; a strobe that comes a
    # cycle or two too late never loads the first bits, whose places keep the ones
    shown = [1] * 8 + bits
    for n in range(8, 8 + lost):
        shown[n] = shown[n - 8]
    waves = deserialised_waves(shown)
    got = recovery.recover(waves, VDD, 3e-9, waves["time"][-1])
    found = recovery.compare(bits, got)
    print(f"first {lost} bits lost:", found)
    assert found["bits"] == len(bits)
    assert found["errors"] >= 1


def test_recover_reads_the_first_bit_behind_the_preamble():
    bits = lane.read_data_bits(96)
    waves = deserialised_waves([1] * 8 + bits)
    got = recovery.recover(waves, VDD, 3e-9, waves["time"][-1])
    found = recovery.compare(bits, got)
    print("whole read:", found)
    assert found == {"bits": len(bits), "errors": 0, "shift": 8}


def test_compare_takes_the_fewest_errors_in_either_order():
    sent = [0, 1, 1, 0]
    assert recovery.compare(sent, [1, 0, 1, 1, 0, 0]) == {"bits": 4, "errors": 0, "shift": 1}
    assert recovery.compare(sent, [0, 1, 1, 0, 1, 1]) == {"bits": 4, "errors": 0, "shift": 0}
    assert recovery.compare(sent, [1, 1, 1, 0]) == {"bits": 4, "errors": 1, "shift": 0}


def test_compare_refuses_a_short_stream():
    with pytest.raises(ValueError):
        recovery.compare([0, 1, 1, 0], [1, 1, 0])
    with pytest.raises(ValueError):
        recovery.compare([], [1, 1, 0])


def test_dram_sends_the_four_cycle_preamble():
    plan = lane.read_plan()
    dram_t0, dq, dqs, bits = lane.dram_patterns(plan)
    start = int(round((plan.read_start - dram_t0) / lane.UI))
    data = int(round((plan.read_data - dram_t0) / lane.UI))
    end = data + len(bits)
    print("DQS from the read start", dqs[start:data + 4], "DQ", dq[start - 2:data + 4])
    assert data - start == 8
    assert dqs[start:start + 4] == [0] * 4 and dqs[start + 4:data] == [1, 0, 1, 0]
    assert dqs[data:data + 2] == [1, 0] and dqs[end:end + 2] == [1, 0] and dqs[end + 2:end + 4] == [0, 0]
    assert dq[:data] == [1] * data and dq[data:end] == bits and dq[data] == 0


def test_recover_fails_on_a_dead_output():
    bits = measure.prbs7(96, seed=0x35)
    waves = deserialised_waves(bits)
    waves["v(o2)"] = np.zeros_like(waves["time"])
    with pytest.raises(spice.SimulationError, match="o2"):
        recovery.recover(waves, VDD, 3e-9, waves["time"][-1])


def test_recover_fails_without_clk250():
    bits = measure.prbs7(32, seed=0x35)
    waves = deserialised_waves(bits)
    waves["v(clk250)"] = np.zeros_like(waves["time"])
    with pytest.raises(spice.SimulationError, match="clk250"):
        recovery.recover(waves, VDD, 3e-9, waves["time"][-1])


def test_capture_edge_keeps_one_nanosecond_from_the_change():
    edges = recovery.capture_edges({"a": 0.2e-9, "b": 3.5e-9, "c": 1.5e-9, "d": 2.9e-9})
    assert edges == {"a": 2e-9, "b": 2e-9, "c": 0.0, "d": 0.0}


def test_bit_phase_finds_the_boundary():
    t = np.arange(0, 20e-9, 1e-12)
    bits = measure.prbs7(40, seed=0x21)
    v = np.array([bits[int((x - 0.13e-9) // 0.5e-9)] if x >= 0.13e-9 else 0 for x in t], dtype=float)
    assert recovery.bit_phase(t, v, 0.5, 0.5e-9) == pytest.approx(0.13e-9, abs=2e-12)
    with pytest.raises(ValueError):
        recovery.bit_phase(t, np.zeros_like(t), 0.5, 0.5e-9)


def nrz(bits, t0, high, low, edge, t):
    """Bits from t0, one per UI, moving between levels with linear edges of the given width.

    high may be one level or one per bit.
    """
    highs = high if isinstance(high, list) else [high] * len(bits)
    level = [highs[n] if bit else low for n, bit in enumerate(bits)]
    points_t, points_v = [t[0]], [level[0]]
    for n in range(1, len(bits)):
        if level[n] != level[n - 1]:
            points_t += [t0 + n * 0.5e-9, t0 + n * 0.5e-9 + edge]
            points_v += [level[n - 1], level[n]]
    return np.interp(t, points_t + [t[-1]], points_v + [level[-1]])


def test_burst_eye_open_against_the_tap():
    sent = measure.prbs7(64, seed=0x35)
    t = np.arange(0, 45e-9, 2e-12)
    v = nrz([1] * 4 + sent + [1] * 8, 2e-9, 1.14, 0.46, 60e-12, t)
    opening, start = lane.burst_eye(t, v, 0.80, sent, 4e-9 + 0.3e-9, "test")
    print("open eye:", opening, start)
    assert opening["height_v"] == pytest.approx(0.68, abs=0.01)
    assert opening["width_ui"] > 0.8
    assert start == pytest.approx(4e-9, abs=60e-12)


def test_burst_eye_reads_a_closed_eye_as_closed():
    sent = measure.prbs7(64, seed=0x35)
    t = np.arange(0, 45e-9, 2e-12)

    # every fourth one arrives at 0.75 V, 50 mV under the tap
    shown = [1] * 4 + sent + [1] * 8
    ones = [n + 4 for n, bit in enumerate(sent) if bit][::4]
    highs = [0.75 if n in ones else 1.14 for n in range(len(shown))]
    v = nrz(shown, 2e-9, highs, 0.46, 60e-12, t)
    opening, _ = lane.burst_eye(t, v, 0.80, sent, 4e-9, "test")
    print("closed eye:", opening)
    assert opening["height_v"] == pytest.approx(-0.10, abs=0.01)
    assert opening["width_ui"] == 0.0


def test_read_waves_rejects_a_garbled_file(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(a) v(b)\n0 1 2\n1 2\n")
    with pytest.raises((spice.SimulationError, ValueError)):
        lane.read_waves(path)


def trained_gate(edge_at, latency, setup):
    """Where the logic's search leaves the gate: the latest slot that opens a setup time before the edge."""
    latest = (edge_at - setup - latency - lane.T_START) / lane.UI
    slot = int(np.ceil(latest)) - 1
    return {"gate_delay": 26, "probes": 6, "flag": False,
            "opens_ps": round((lane.T_START + slot * lane.UI + latency - edge_at) * 1e12)}


def test_trained_gate_opens_in_the_static_preamble_and_closes_after_the_postamble():
    plan = lane.read_plan()
    source_to_rx, latency, setup = 0.9e-9, 1.75e-9, 90e-12
    edge_at = plan.first_strobe + source_to_rx
    on, off = lane.gate_codes(plan, edge_at, latency, trained_gate(edge_at, latency, setup), 8)
    opens = lane.T_START + on * lane.UI + latency
    closes = lane.T_START + off * lane.UI + latency
    print("gate opens", opens, "closes", closes)

    # static preamble at the receiver: from the driver's turn-on to the first rising edge two ns later
    assert plan.read_start + source_to_rx < opens < edge_at - setup
    # after the postamble, while the DRAM still drives the strobe low
    assert plan.read_end + 1e-9 + source_to_rx < closes < plan.read_end + 2e-9 + source_to_rx
    assert off - on == 23 + 16 * 7


def test_gate_off_the_slot_grid_is_refused():
    plan = lane.read_plan()
    edge_at = plan.first_strobe + 0.9e-9
    found = trained_gate(edge_at, 1.75e-9, 90e-12)
    found["opens_ps"] += 100
    with pytest.raises(spice.SimulationError):
        lane.gate_codes(plan, edge_at, 1.75e-9, found, 8)


def logic_lines(first_on=0, last_on=17, odt_lag=0):
    """Edge lines of the write testbench: the PRBS7 bytes from edge 1 and enables over a window."""
    sent = lane.write_bits(128)
    lines = []
    for edge in range(-9, 28):
        byte = sum(bit << n for n, bit in enumerate(sent[8 * (edge - 1):8 * edge])) if 1 <= edge <= 16 else 0
        drive = int(first_on <= edge <= last_on)
        odt = int(first_on + odt_lag <= edge <= last_on + odt_lag)
        lines.append(f"edge {edge} tx {byte} drive {drive} odt {odt}")
    return lines


def test_write_bits_are_the_logic_prbs7_with_its_seed_first():
    bits = lane.write_bits(128)
    assert bits[:8] == [1, 1, 1, 1, 1, 1, 1, 0] and bits[7:] == measure.prbs7(121, seed=0x7F)


def test_write_edges_read_the_testbench_lines():
    edges = lane.write_edges(["running: vvp"] + logic_lines())
    assert edges[1][0] == 127 and edges[0] == (0, 1, 1) and edges[18] == (0, 0, 0)
    assert edges[-1] == (0, 0, 0) and edges[17] == (0, 1, 1)


@pytest.mark.parametrize("broken", ["edge 3 tx 300 drive 1 odt 1", "edge 3 tx 12 drive x odt 1", "edge 3 tx 12"])
def test_write_edges_fail_on_a_garbled_line(broken):
    lines = logic_lines()
    lines[12] = broken
    with pytest.raises(spice.SimulationError):
        lane.write_edges(lines)


def test_write_edges_fail_on_a_gap_a_repeat_or_nothing():
    lines = logic_lines()
    with pytest.raises(spice.SimulationError):
        lane.write_edges(lines[:10] + lines[11:])
    with pytest.raises(spice.SimulationError):
        lane.write_edges(lines + [lines[5]])
    with pytest.raises(spice.SimulationError):
        lane.write_edges(["$finish called"])


def test_write_deck_takes_the_logic_enables_and_bytes():
    codes = lane.Codes(pu=32, pd=28)
    plan = lane.write_plan()

    # enables that drop on the last byte's edge end one word earlier than enables held a cycle longer
    early = lane.write_deck("h.spice", "n.spice", "c.sp", codes, plan, 1.2, 26e-15,
                            lane.write_edges(logic_lines(last_on=15, odt_lag=2)))
    held = lane.write_deck("h.spice", "n.spice", "c.sp", codes, plan, 1.2, 26e-15, lane.write_edges(logic_lines()))
    assert "xdrv dq_pad ser_q drive_en odt_en " in held.text
    drive_fall = f"(time-{lane.T_START + lane.WORD_DELAY + 16 * 4e-9 + lane.BENCH_EDGE / 2:.5e})"
    assert drive_fall in early.text.split("bdrive drive_s")[1].split("rdrive")[0]
    assert drive_fall not in held.text.split("bdrive drive_s")[1].split("rdrive")[0]

    # the late odt of the first trace rises two words after the drive
    odt_rise = f"+ (1+tanh((time-{lane.T_START + lane.WORD_DELAY + 2 * 4e-9 + lane.BENCH_EDGE / 2:.5e})"
    assert odt_rise in early.text.split("bodt odt_s")[1] and odt_rise not in held.text.split("bodt odt_s")[1]
    assert held.sent_write == lane.write_bits(128)


def test_write_deck_refuses_a_logic_run_that_misses_its_words():
    codes = lane.Codes(pu=32, pd=28)
    short = {edge: value for edge, value in lane.write_edges(logic_lines()).items() if edge < 12}
    with pytest.raises(spice.SimulationError):
        lane.write_deck("h.spice", "n.spice", "c.sp", codes, lane.write_plan(), 1.2, 26e-15, short)


def test_word_spans_follow_the_word_changes():
    at = lane.T_START + lane.WORD_DELAY
    spans = lane.word_spans([0, 1, 1, 0, 1])
    assert len(spans) == 2 and spans[1][1] == math.inf
    assert np.allclose([spans[0][0], spans[0][1], spans[1][0]], [at + 4e-9, at + 12e-9, at + 16e-9], rtol=0, atol=1e-15)
    assert lane.word_spans([0, 0]) == []


def test_write_deck_holds_no_receiver_and_read_deck_no_drive():
    codes = lane.Codes(pu=32, pd=28, vref_a=35, vref_b=34, delay=57, gate_on=17, gate_off=150)
    write = lane.write_deck("h.spice", "n.spice", "c.sp", codes, lane.write_plan(), 1.2, 26e-15,
                            lane.write_edges(logic_lines()))
    read = lane.read_deck("h.spice", "n.spice", "c.sp", codes, lane.read_plan(), 1.2)
    assert " receiver\n" not in write.text and "xrxload dq_pad 0 cparasitic C=2.6000e-14" in write.text
    assert " receiver\n" in read.text and "xdrv dq_pad ser_q drive_en" in read.text
    assert "vdrive drive_s 0 pwl(0.00000e+00 0)" in read.text
    assert ".options reltol=2e-3 klu rshunt=1e11" in read.text and ".options reltol=2e-3 klu rshunt=1e11" in write.text
    assert len(write.sent_write) >= 127 and len(read.sent_read) >= 127
