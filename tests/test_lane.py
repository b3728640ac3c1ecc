"""Lane bench measurement helpers"""

import numpy as np
import pytest

from mulstro import lane, measure, spice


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


def synthetic_deserialiser(bits, phases, vdd=1.2):
    """Eight outputs loading one bit each per 4 ns word at their own phase, strobe4 rising every 4 ns."""
    t = np.arange(0, 48e-9, 5e-12)
    words = len(bits) // 8
    strobe4 = np.where(((t - 1e-9) % 4e-9) < 2e-9, vdd, 0.0)
    strobe4[t < 1e-9] = 0.0
    waves = {"time": t, "v(strobe4)": strobe4}
    names = ["o0", "e0", "o1", "e1", "o2", "e2", "o3", "e3"]
    for slot, name in enumerate(names):
        level = np.zeros_like(t)
        for word in range(words):
            load = 1e-9 + word * 4e-9 + phases[slot]
            level[t >= load] = vdd * bits[8 * word + slot]
        waves[f"v({name})"] = level
    return waves


def test_deserialised_orders_bits_by_load_time():
    bits = measure.prbs7(80, seed=0x35)
    phases = [0.3e-9 + 0.5e-9 * slot for slot in range(8)]
    got = lane.deserialised(synthetic_deserialiser(bits, phases), 1.2)
    print("recovered", len(got), "bits")
    result = measure.compare_bits(bits, got, max_shift=16)
    assert result["errors"] == 0
    assert result["bits"] >= 64


def test_deserialised_catches_a_swapped_pair():
    bits = measure.prbs7(80, seed=0x35)
    phases = [0.3e-9 + 0.5e-9 * slot for slot in range(8)]
    phases[0], phases[1] = phases[1], phases[0]
    waves = synthetic_deserialiser(bits, phases)
    waves["v(o0)"], waves["v(e0)"] = waves["v(e0)"], waves["v(o0)"]
    got = lane.deserialised(waves, 1.2)
    result = measure.compare_bits(bits, got, max_shift=16)
    assert result["errors"] > 0


def test_deserialised_fails_on_a_dead_output():
    bits = measure.prbs7(80, seed=0x35)
    waves = synthetic_deserialiser(bits, [0.3e-9 + 0.5e-9 * slot for slot in range(8)])
    waves["v(e2)"] = np.zeros_like(waves["time"])
    with pytest.raises(spice.SimulationError, match="e2 never changed"):
        lane.deserialised(waves, 1.2)


def test_deserialised_fails_without_strobe4():
    waves = synthetic_deserialiser(measure.prbs7(80), [0.3e-9 + 0.5e-9 * slot for slot in range(8)])
    waves["v(strobe4)"] = np.zeros_like(waves["time"])
    with pytest.raises(spice.SimulationError, match="strobe4 toggled"):
        lane.deserialised(waves, 1.2)


def test_read_waves_rejects_a_garbled_file(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(a) v(b)\n0 1 2\n1e-12 1\n")
    with pytest.raises((spice.SimulationError, ValueError)):
        lane.read_waves(path)


def test_pick_delay_takes_the_earliest_serving_edge():
    step = 50e-12
    delays = {code: 0.4e-9 + step * code for code in range(0, 32)}
    code = lane.pick_delay(delays, pad_to_strobe=0.6e-9)
    print("picked", code)
    assert delays[code] - delays[0] + 0.6e-9 == pytest.approx(0.75e-9, abs=step / 2)


def test_pick_delay_prefers_lower_target_in_both_orders():
    delays = {code: 10e-12 * code for code in range(0, 256)}
    assert lane.pick_delay(delays, pad_to_strobe=0.2e-9) == 5
    assert lane.pick_delay(delays, pad_to_strobe=0.3e-9) == 45


def test_deserialised_infers_a_quiet_output_from_its_neighbours():
    bits = measure.prbs7(80, seed=0x35)
    for word in range(10):
        bits[8 * word + 3] = 1
    phases = [0.3e-9 + 0.5e-9 * slot for slot in range(8)]
    waves = synthetic_deserialiser(bits, phases)
    waves["v(e1)"] = np.full_like(waves["time"], 1.2)
    with pytest.raises(spice.SimulationError, match="e1 never changed"):
        lane.deserialised(waves, 1.2)
    got = lane.deserialised(waves, 1.2, infer=True)
    print("recovered", len(got), "bits with e1 inferred")
    result = measure.compare_bits(bits, got, max_shift=16)
    assert result["errors"] == 0
    assert result["bits"] >= 64
