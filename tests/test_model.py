"""Lane model equations"""

import json

import numpy as np
import pytest

from mulstro import measure
from mulstro.model import eye, parameters
from mulstro.model.parameters import ParameterError
from mulstro.model.receiver import Receiver

UI = 500e-12
STEP = 5e-12
LENGTH = 3201
ORIGIN = 100e-12
SWING = 0.6
HIGH = 1.2


def step_shape(post_cursor=0.0, ramp=20e-12):
    """Unit step crossing its middle at ORIGIN by a 20 ps ramp.

    With a post-cursor it rests at 1 - post_cursor for one UI, then ramps up to 1.
    """
    tau = np.arange(LENGTH) * STEP
    first = np.clip((tau - ORIGIN) / ramp + 0.5, 0.0, 1.0)
    second = np.clip((tau - ORIGIN - UI) / ramp + 0.5, 0.0, 1.0)
    return (1.0 - post_cursor) * first + post_cursor * second


def synthetic(post_cursor=0.0, **changes):
    shape = step_shape(post_cursor)
    raw = {
        "format": parameters.FORMAT, "corner": "synthetic", "vdd": 1.2, "vddq": 1.2, "ui_s": UI,
        "high_v": HIGH, "low_v": HIGH - SWING, "step_s": STEP, "pad_delay_s": ORIGIN, "dq_minus_dqs_s": 0.0,
        "pad_to_strobe_s": 0.0, "duty_true": 0.5, "duty_complement": 0.5, "odd_lag_s": UI,
        "slicer_sampling_s": 0.0, "slicer_aperture_s": 4e-12, "slicer_offset_v": 0.0,
        "slicer_clock_to_q_s": 100e-12, "deser_delay_s": 0.9e-9, "pu_code": 30, "pd_code": 30,
        "rise_v": list(SWING * shape), "fall_v": list(-SWING * shape),
        "nb1_rise_v": [0.0] * LENGTH, "nb1_fall_v": [0.0] * LENGTH,
        "nb2_rise_v": [0.0] * LENGTH, "nb2_fall_v": [0.0] * LENGTH,
        "delay_s": list(np.arange(256) * 10e-12), "vref_v": list(np.linspace(0.5, 1.3, 64)),
        "runs": {"kind": "synthetic"},
    }
    raw.update(changes)
    return raw


def checked(post_cursor=0.0, **changes):
    return parameters.check(synthetic(post_cursor, **changes))



def prbs_eye(values, post_cursor=0.0):
    bits = measure.prbs7(127, seed=0x35)
    t = np.arange(0, len(bits) * UI, 1e-12)
    v = eye.waveform(values, bits, t)
    span = (t >= 2 * UI) & (t <= (len(bits) - 2) * UI)
    return measure.eye(t[span], v[span], UI, t[span][0], threshold=HIGH - SWING / 2, bits=bits[2:])


def test_ideal_channel_gives_a_full_eye():
    found = prbs_eye(checked())
    print("ideal eye", found)
    assert found["height_v"] == pytest.approx(SWING, abs=1e-3)
    assert found["width_ui"] > 0.98


def test_one_post_cursor_closes_the_eye_by_twice_its_size():
    for cursor in (0.1, 0.2, 0.3):
        found = prbs_eye(checked(cursor))
        print("post-cursor", cursor, "eye", found)
        assert found["height_v"] == pytest.approx((1 - 2 * cursor) * SWING, abs=2e-3)


def test_model_eye_counts_the_first_bit_after_the_idle_line():
    from mulstro.model import figures
    cursor = 0.2

    # The only zero after a one is the first bit, which the post-cursor holds up by 0.2 of the
    # swing. Skipping it would double the height; the best phase, where the post-cursor's own
    # ramp has begun, gains up to 50 mV.
    bits = [0] * 4 + [1] * 8
    threshold = HIGH - SWING + 0.4 * SWING
    found = figures.model_eye(checked(cursor), bits, threshold=threshold)
    print("eye with the first zero", found)
    assert found["height_v"] == pytest.approx(2 * (0.4 - cursor) * SWING, abs=0.05)


def test_statistical_eye_matches_the_post_cursor():
    cursor = 0.2
    statistical = eye.statistical_eye(checked(cursor), neighbours=False)
    lowest_one, highest_zero = statistical.inner_levels()
    middle = int(np.argmin(np.abs(statistical.phases - UI / 2)))
    height = lowest_one[middle] - highest_zero[middle]
    print("statistical height", height)
    assert height == pytest.approx((1 - 2 * cursor) * SWING, abs=2e-3)


def test_bathtub_of_an_ideal_channel_is_set_by_jitter_and_dither():
    statistical = eye.statistical_eye(checked(), neighbours=False)
    rate = eye.bathtub(statistical, HIGH - SWING / 2, dither_s=10e-12, noise_v=2e-3, jitter_s=1e-12,
                       supply_jitter_s=0.0)
    found = eye.margins(statistical.phases, rate, UI / 2, UI)
    # the rate at an edge is one half (random data) times one third (one dither point) times Q(x)
    expected = (UI / 2 - 10e-12 - 6.78e-12) / UI
    print("ideal margins", found, "expected", expected)
    assert found["margin_ui"] == pytest.approx(expected, abs=0.004)
    assert found["left_ui"] == pytest.approx(found["right_ui"], abs=0.004)


@pytest.mark.parametrize("supply", [5e-12, 20e-12])
def test_supply_jitter_narrows_the_bathtub_by_its_peak(supply):
    statistical = eye.statistical_eye(checked(), neighbours=False)
    rate = eye.bathtub(statistical, HIGH - SWING / 2, dither_s=10e-12, noise_v=2e-3, jitter_s=1e-12,
                       supply_jitter_s=supply)
    found = eye.margins(statistical.phases, rate, UI / 2, UI)
    # one half (random data) times one sixth (a dither point at one supply peak) times Q(x)
    expected = (UI / 2 - 10e-12 - supply - 6.68e-12) / UI
    print("margins with", supply, found, "expected", expected)
    assert found["margin_ui"] == pytest.approx(expected, abs=0.004)
    assert found["left_ui"] == pytest.approx(found["right_ui"], abs=0.004)


def test_receiver_refuses_a_negative_supply_jitter():
    with pytest.raises(ValueError):
        Receiver(checked(), supply_jitter_s=-1e-12)
    with pytest.raises(ValueError):
        Receiver(checked(), supply_jitter_s=float("nan"))


def tail_shape(size, period):
    """Decaying tail that starts at the step's crossing, in volts per volt of its size."""
    tau = np.arange(LENGTH) * STEP - ORIGIN
    return np.where(tau >= 0, size * np.exp(-np.maximum(tau, 0) / period), 0.0)


def class_means(values, phase_index):
    statistical = eye.statistical_eye(values, neighbours=False)
    return statistical, (statistical.one[phase_index] @ statistical.grid, statistical.zero[phase_index] @ statistical.grid)


@pytest.mark.parametrize("size", [0.06, -0.06])
def test_tails_that_do_not_cancel_move_both_levels(size):
    # both edges carry the same tail, so the line stands above its level behind every edge
    tail = tail_shape(size, 4 * UI)
    shape = step_shape()
    tailed = checked(rise_v=list(SWING * shape + tail), fall_v=list(-SWING * shape + tail))
    statistical = eye.statistical_eye(tailed, neighbours=False)
    middle = int(np.argmin(np.abs(statistical.phases - UI / 2)))
    _, (one, zero) = class_means(tailed, middle)
    _, (plain_one, plain_zero) = class_means(checked(), middle)

    # the tail lasts while the line holds its level, so only the latest edge's counts, k UI back with chance 2^-(k+1)
    ages = UI / 2 + UI * np.arange(0, 40)
    expected = (0.5 ** np.arange(1, 41) * size * np.exp(-ages / (4 * UI))).sum()
    print(f"tail {size}: one moved {1e3 * (one - plain_one):.2f} mV, zero {1e3 * (zero - plain_zero):.2f} mV, "
          f"expected {1e3 * expected:.2f} mV")
    assert abs(expected) > 0.03
    assert one - plain_one == pytest.approx(expected, abs=0.5e-3)
    assert zero - plain_zero == pytest.approx(expected, abs=0.5e-3)


@pytest.mark.parametrize("edge", ["rise_v", "fall_v"])
def test_a_tail_on_one_edge_moves_each_level_by_its_own_share(edge):
    tail = tail_shape(0.06, 4 * UI)
    shape = step_shape()
    responses = {"rise_v": SWING * shape, "fall_v": -SWING * shape}
    responses[edge] = responses[edge] + tail
    tailed = checked(**{name: list(curve) for name, curve in responses.items()})
    statistical = eye.statistical_eye(tailed, neighbours=False)
    middle = int(np.argmin(np.abs(statistical.phases - UI / 2)))
    _, (one, zero) = class_means(tailed, middle)
    _, (plain_one, plain_zero) = class_means(checked(), middle)

    # Half the tail is symmetric and follows every edge, which leaves only bit 0's own leading
    # edge with a mean: half a tail for a one and none for a zero after a rise. The other half
    # lasts while the line holds its level, as in the test above.
    ages = UI / 2 + UI * np.arange(0, 40)
    decay = 0.06 * np.exp(-ages / (4 * UI))
    held = (0.5 ** np.arange(1, 41) * decay).sum() / 2
    own = decay[0] / 4 if edge == "rise_v" else -decay[0] / 4
    expected = (held + own, held - own)
    print(f"{edge} tail: one moved {1e3 * (one - plain_one):.2f} mV, zero {1e3 * (zero - plain_zero):.2f} mV, "
          f"expected {1e3 * expected[0]:.2f} and {1e3 * expected[1]:.2f} mV")
    assert abs(expected[0] - expected[1]) > 0.02
    assert one - plain_one == pytest.approx(expected[0], abs=0.5e-3)
    assert zero - plain_zero == pytest.approx(expected[1], abs=0.5e-3)


def test_statistical_eye_bounds_the_waveform_with_unequal_tails():
    shape = step_shape(0.1)
    tailed = checked(rise_v=list(SWING * shape + tail_shape(0.04, 3 * UI)),
                     fall_v=list(-SWING * shape + tail_shape(-0.02, 6 * UI)))
    statistical = eye.statistical_eye(tailed, neighbours=False)
    lowest_one, highest_zero = statistical.inner_levels()
    bits = [int(bit) for bit in np.random.default_rng(7).integers(0, 2, 2000)]
    for phase_index in (200, 375, 550):
        when = statistical.phases[phase_index] + UI * np.arange(100, 2000)
        v = eye.waveform(tailed, bits, when)
        sent = np.array(bits[100:2000])
        print(f"phase {phase_index}: waveform ones from {v[sent == 1].min():.4f} V, zeros up to "
              f"{v[sent == 0].max():.4f} V; statistical {lowest_one[phase_index]:.4f} V, {highest_zero[phase_index]:.4f} V")
        assert lowest_one[phase_index] <= v[sent == 1].min() + eye.BIN_V
        assert highest_zero[phase_index] >= v[sent == 0].max() - eye.BIN_V
        assert statistical.one[phase_index] @ statistical.grid == pytest.approx(v[sent == 1].mean(), abs=3e-3)
        assert statistical.zero[phase_index] @ statistical.grid == pytest.approx(v[sent == 0].mean(), abs=3e-3)


def test_bathtub_margin_is_the_nearer_wall():
    statistical = eye.statistical_eye(checked(), neighbours=False)
    rate = eye.bathtub(statistical, HIGH - SWING / 2, dither_s=0.0, noise_v=2e-3, jitter_s=1e-12)
    early = eye.margins(statistical.phases, rate, 0.3 * UI, UI)
    late = eye.margins(statistical.phases, rate, 0.7 * UI, UI)
    print("early", early, "late", late)
    assert early["margin_ui"] == pytest.approx(early["left_ui"])
    assert late["margin_ui"] == pytest.approx(late["right_ui"])
    assert early["left_ui"] < early["right_ui"] and late["right_ui"] < late["left_ui"]


def test_receiver_decides_the_sent_bits_at_the_bit_centre():
    receiver = Receiver(checked(), noise_v=0.0, jitter_s=0.0, neighbours=False)
    bits = measure.prbs7(40, seed=0x35)
    even, odd = receiver.decide(bits, 25, 31, 31)
    print("even", even, "odd", odd)
    assert even[1:-1] == bits[0::2]
    assert odd[1:-1] == bits[1::2]
    assert even[0] == odd[0] == 1 and even[-1] == odd[-1] == 1


def test_receiver_strobe_time_follows_the_delay_table():
    receiver = Receiver(checked(pad_to_strobe_s=1e-9))
    assert receiver.strobe_time(0) == pytest.approx(1e-9)
    assert receiver.strobe_time(100) == pytest.approx(2e-9)
    with pytest.raises(ValueError):
        receiver.strobe_time(256)


def test_threshold_above_the_eye_reads_zeros():
    receiver = Receiver(checked(), noise_v=0.0, jitter_s=0.0, neighbours=False)
    even, odd = receiver.decide([1, 1, 0, 1], 25, 63, 0)
    assert even == [0, 0, 0, 0] and odd == [1, 1, 1, 1]


def test_longer_trace_delays_the_data_by_its_flight_time():
    bits = [1, 1, 1, 1, 0, 0, 0, 0, 1, 1, 1, 1]
    t = np.arange(0, 12 * UI, 0.5e-12)
    values = checked()
    middle = HIGH - SWING / 2
    times = {}
    for trace in (-10.0, 0.0, 10.0):
        v = eye.waveform(values, bits, t, trace_mm=trace)
        times[trace] = t[np.nonzero(v < middle)[0][0]]
    print("first falling crossing", times)

    # the line is 5.6 ps/mm at 1 GHz and faster above, where a 20 ps edge crosses its middle
    assert 42e-12 < times[10.0] - times[0.0] < 58e-12
    assert times[0.0] - times[-10.0] == pytest.approx(times[10.0] - times[0.0], abs=3e-12)


def test_committed_typical_parameters_load():
    values = parameters.load("tt")
    print("tt runs", values["runs"])
    assert values["corner"] == "tt"
    assert values["high_v"] > values["low_v"]
    assert values["runs"]["kind"].startswith("schematic")


@pytest.mark.parametrize("change", [
    {"rise_v": None}, {"rise_v": "garbled"}, {"rise_v": [0.0, float("nan"), 1.0]},
    {"delay_s": list(np.arange(256)[::-1] * 1e-12)}, {"vref_v": [0.7] * 64}, {"vref_v": [0.7, 0.8]},
    {"high_v": 0.3}, {"duty_true": 0.9}, {"format": 7}, {"ui_s": "500p"}, {"pu_code": 30.5},
])
def test_garbled_parameters_fail(change):
    raw = synthetic(**{key: value for key, value in change.items() if value is not None})
    for key, value in change.items():
        if value is None:
            del raw[key]
    with pytest.raises(ParameterError):
        parameters.check(raw)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ParameterError):
        parameters.load(str(tmp_path / "absent.json"))
    broken = tmp_path / "broken.json"
    broken.write_text("{ not json")
    with pytest.raises(ParameterError):
        parameters.load(str(broken))


def test_saved_parameters_load_back(tmp_path):
    path = tmp_path / "round.json"
    parameters.save(checked(0.1), path)
    again = parameters.load(str(path))
    assert np.allclose(again["rise_v"], checked(0.1)["rise_v"], atol=1e-5)
    assert json.loads(path.read_text())["format"] == parameters.FORMAT


@pytest.mark.parametrize("call", [
    lambda r: r.decide([0, 2, 1], 10, 30, 30),
    lambda r: r.decide([], 10, 30, 30),
    lambda r: r.decide(None, 10, 30, 30),
    lambda r: r.decide([0, 1], 10, 64, 30),
    lambda r: r.decide([0, 1], -1, 30, 30),
    lambda r: r.decide([0, 1], 10, 30, 30, first_bit_time=float("nan")),
])
def test_garbled_decide_inputs_fail(call):
    with pytest.raises(ValueError):
        call(Receiver(checked()))


def test_garbled_waveform_inputs_fail():
    with pytest.raises(ValueError):
        eye.waveform(checked(), [0, 1], [])
    with pytest.raises(ValueError):
        eye.waveform(checked(), [0, 1], [0.0, float("inf")])
    with pytest.raises(ValueError):
        eye.waveform(checked(), [0, 1], [0.0, 1e-9], neighbour_bits=[[0, 1]])
    with pytest.raises(ParameterError):
        Receiver({"corner": "tt"})


def test_read_latency_adds_the_logic_cycles_to_the_last_decision():
    from mulstro.model import figures
    receiver = Receiver(checked(), noise_v=0.0, jitter_s=0.0, neighbours=False)
    latency, parts = figures.read_latency(receiver, 25)
    print("latency", latency, parts)

    # bit 15 is decided 250 ps into it, its deser4 output changes 0.9 ns after that strobe edge
    assert parts["pad_to_last_sample_s"] == pytest.approx(7.75e-9, abs=1e-12)
    assert latency == pytest.approx(7.75e-9 + 0.9e-9 + 4e-9 + 4e-9 + 8e-9 + 8e-9, abs=1e-12)


def test_reference_training_centres_each_tap_on_its_eye():
    from mulstro.model import figures
    values = checked(0.2, slicer_offset_v=0.02)
    receiver = Receiver(values, noise_v=0.0, jitter_s=0.0, neighbours=False)
    statistical = eye.statistical_eye(values, neighbours=False)
    codes = figures.train_references(receiver, statistical, 25)
    taps = values["vref_v"]
    print("codes", codes, "taps", [taps[code] for code in codes])

    # the eye's middle is 0.9 V whatever the post-cursor; each tap sits an offset below it
    for code in codes:
        assert abs(taps[code] - (0.9 - 0.02)) <= (taps[1] - taps[0]) / 2 + 1e-9


def test_delay_table_places_alike_coarse_cells():
    from mulstro.model import blocks
    from mulstro import spice

    # a line of 80 ps coarse cells with fine shares 0, 1/8 ... 7/8
    def line(code):
        return 300e-12 + 80e-12 * (code // 8) + 10e-12 * (code % 8)
    measured = {code: line(code) for code in list(range(17)) + list(range(247, 256))}
    table = blocks.delay_table(measured)
    assert np.allclose(table, [line(code) for code in range(256)], atol=1e-15)

    # a missing fine code or a fine stage that runs backwards must fail
    with pytest.raises(spice.SimulationError):
        blocks.delay_table({code: value for code, value in measured.items() if code != 3})
    backwards = dict(measured)
    backwards[5], backwards[6] = backwards[6], backwards[5]
    with pytest.raises(spice.SimulationError):
        blocks.delay_table(backwards)


def test_receiver_steps_its_code_cycle_by_cycle():
    receiver = Receiver(checked(), noise_v=0.0, jitter_s=0.0, neighbours=False)
    bits = [1, 0] * 8
    cycles = Receiver.cycle_count(bits)

    # code 25 samples bit centres, code 75 the next bit's centre: the even slicer then sees zeros
    codes = [25] * 5 + [75] * (cycles - 5)
    even, odd = receiver.decide_cycles(bits, codes, 31, 31)
    print("even", even, "odd", odd)
    assert even[1:5] == [1, 1, 1, 1] and even[5:-2] == [0] * (cycles - 7)
    assert odd[1:5] == [0, 0, 0, 0] and odd[5:-2] == [1] * (cycles - 7)
    with pytest.raises(ValueError):
        receiver.decide_cycles(bits, codes[:-1], 31, 31)


def test_delay_runs_are_joined_across_whole_strobe_periods():
    from mulstro.model import blocks

    def line(code):
        return 500e-12 + 12e-12 * code
    low = {code: line(code) for code in range(17)}
    high = {code: line(code) + 1e-9 for code in range(246, 256)}
    high[246] -= 1e-9
    joined = blocks.unwrap([low, high])
    print({code: round(value * 1e12, 1) for code, value in joined.items() if code > 240})
    assert all(abs(joined[code] - line(code)) < 1e-15 for code in joined)
