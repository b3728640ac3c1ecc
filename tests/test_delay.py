"""Delay bench measurement checks"""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from mulstro import delay as stepped

_PATH = Path(__file__).resolve().parent.parent / "benches" / "delay" / "delay.py"
_SPEC = importlib.util.spec_from_file_location("delay_bench", _PATH)
bench = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(bench)

VDD = 1.2
EDGE = 40e-12


def square(times, rising_first, stop, points=20):
    """Piecewise-linear wave with an edge centred on each time, alternating from rising_first."""
    t, v = [0.0], [0.0 if rising_first else VDD]
    level = v[0]
    for when in times:
        new = VDD - level
        t += [when - EDGE / 2, when + EDGE / 2]
        v += [level, new]
        level = new
    t.append(stop)
    v.append(level)
    grid = np.linspace(0.0, stop, points * len(times) + 2)
    grid = np.union1d(grid, t)
    return grid, np.interp(grid, t, v)


def strobe_pair(delays_rise, delays_fall, period=1e-9, start=0.5e-9):
    """Input strobe and an inverting output whose edges lag by the given rising and falling delays."""
    inputs, outputs = [], []
    for cycle, (rise, fall) in enumerate(zip(delays_rise, delays_fall)):
        up = start + cycle * period
        inputs += [up, up + period / 2]
        outputs += [up + rise, up + period / 2 + fall]
    stop = inputs[-1] + 5e-9
    t_in, v_in = square(inputs, True, stop)
    t_out, v_out = square(outputs, False, stop)
    grid = np.union1d(t_in, t_out)
    return grid, np.interp(grid, t_in, v_in), np.interp(grid, t_out, v_out)


def staircase(negative_at=None):
    """10 ps per fine code, coarse steps of 80 ps, so each boundary adds 10 ps unless made negative."""
    delays = {}
    for code in range(32):
        delays[code] = 500e-12 + (code // 8) * 80e-12 + (code % 8) * 10e-12
    if negative_at is not None:
        for code in range(negative_at + 1, 32):
            delays[code] -= 12e-12
    return delays


def test_edges_known_delays():
    rise = [300e-12, 310e-12, 2300e-12]
    fall = [340e-12, 350e-12, 2340e-12]
    t, source, output = strobe_pair(rise, fall)
    inputs, rising, delays = stepped.edge_delays(t, source, output, VDD / 2)
    print("edge delays (ps)", np.round(delays * 1e12, 2), rising)
    assert list(rising) == [True, False] * 3
    assert delays[0::2] == pytest.approx(rise, abs=0.2e-12)
    assert delays[1::2] == pytest.approx(fall, abs=0.2e-12)


def test_edges_lost_or_wrong_way():
    t, source, output = strobe_pair([300e-12] * 3, [300e-12] * 3)

    # a runt that crosses the level twice adds two output edges
    runt = output.copy()
    window = (t > 2.0e-9) & (t < 2.1e-9)
    runt[window] = VDD - runt[window]
    with pytest.raises(ValueError):
        stepped.edge_delays(t, source, runt, VDD / 2)

    # a non-inverting output is the wrong way round
    with pytest.raises(ValueError, match="wrong way"):
        stepped.edge_delays(t, source, VDD - output, VDD / 2)

    # missing, short or garbled waves
    with pytest.raises(ValueError):
        stepped.edge_delays(t, source, output[:-3], VDD / 2)
    broken = output.copy()
    broken[10] = math.nan
    with pytest.raises(ValueError, match="non-finite"):
        stepped.edge_delays(t, source, broken, VDD / 2)
    with pytest.raises(ValueError, match="no edge"):
        stepped.edge_delays(t, source, np.full_like(output, VDD), VDD / 2)


def test_code_windows():
    plan, halves = stepped.schedule(range(6, 10))
    print("plan", plan, halves)
    assert [code for code, _ in plan] == [6, 7, 8, 9]
    assert plan[2][1] - plan[1][1] == stepped.HOLD_FINE
    assert plan[3][1] - plan[2][1] == stepped.HOLD_HALF

    # each edge takes the delay of the code in force when it leaves, rising 5 ps later than falling
    per_code = {6: 400e-12, 7: 410e-12, 8: 425e-12, 9: 433e-12}
    changes = [stepped.change_time(half) for _, half in plan]
    inputs, rising, delays = [], [], []
    cycle = 0
    while True:
        for offset, up in ((0.0, True), (stepped.PERIOD / 2, False)):
            when = stepped.START + cycle * stepped.PERIOD + offset
            guess = when + 420e-12
            code = [code for (code, _), change in zip(plan, changes) if change <= guess][-1]
            inputs.append(when)
            rising.append(up)
            delays.append(per_code[code] + (5e-12 if up else 0.0))
        cycle += 1
        if stepped.START + cycle * stepped.PERIOD > stepped.change_time(halves):
            break
    found = stepped.code_delays(inputs, rising, delays, plan, halves)
    print("found (ps)", {code: (round(r * 1e12, 1), round(f * 1e12, 1)) for code, (r, f) in found.items()})
    for code, value in per_code.items():
        assert found[code][0] == pytest.approx(value + 5e-12)
        assert found[code][1] == pytest.approx(value)

    # a code with no edge in its window fails
    with pytest.raises(ValueError, match="edges in its window"):
        stepped.code_delays(inputs[:10], rising[:10], delays[:10], plan, halves)


def test_code_windows_average():
    plan, halves = stepped.schedule(range(6, 8), (8, 12, 20))
    changes = [stepped.change_time(half) for _, half in plan]
    print("plan", plan, halves)

    # code 7's edges alternate 2 ps above and below 410 ps, the last rising one above
    inputs, rising, delays = [], [], []
    for index in range(2 * int(stepped.change_time(halves) / stepped.PERIOD)):
        when = stepped.START + index * stepped.PERIOD / 2
        code = 6 if when + 420e-12 < changes[1] else 7
        inputs.append(when)
        rising.append(index % 2 == 0)
        delays.append((400e-12 if code == 6 else 410e-12 + (2e-12 if index % 4 in (0, 1) else -2e-12)))
    inputs, rising, delays = np.array(inputs), np.array(rising), np.array(delays)
    single = stepped.code_delays(inputs, rising, delays, plan, halves)
    found = stepped.code_delays(inputs, rising, delays, plan, halves, window=2.5e-9, average=2)
    print("single edge (ps)", [round(value * 1e12, 2) for value in single[7]],
          "mean of two (ps)", [round(value * 1e12, 2) for value in found[7]])
    assert abs(single[7][0] - 410e-12) == pytest.approx(2e-12)
    assert found[7][0] == pytest.approx(410e-12)
    assert found[7][1] == pytest.approx(410e-12)
    assert found[6][0] == pytest.approx(400e-12)

    # too short a window for two edges of each direction
    with pytest.raises(ValueError, match="edges in its window"):
        stepped.code_delays(inputs, rising, delays, plan, halves, window=0.8e-9, average=2)


def test_staircase_with_negative_boundary():
    delays = staircase(negative_at=15)
    figures = stepped.summary(delays)
    print("figures", {key: value for key, value in figures.items() if key not in ("boundaries", "shares")})
    assert figures["boundary_negative"] == 1
    assert figures["boundaries"][15] == pytest.approx(-2.0)
    assert figures["min_step_ps"] == pytest.approx(-2.0)
    assert figures["min_step_code"] == 15
    assert figures["step_ps"] == pytest.approx(10.0)
    assert figures["range_ps"] == pytest.approx((delays[31] - delays[0]) * 1e12)
    assert figures["boundary_count"] == 3

    # fine range 70 ps over a coarse step of 80 ps, and 70 over 68 where the boundary is negative
    assert figures["shares"][0] == pytest.approx(70 / 80)
    assert figures["shares"][8] == pytest.approx(70 / 68)
    assert figures["share_max"] == pytest.approx(70 / 68)
    assert figures["share_min"] == pytest.approx(70 / 80)

    clean = stepped.summary(staircase())
    assert clean["boundary_negative"] == 0
    assert clean["min_step_ps"] == pytest.approx(10.0)


@pytest.mark.parametrize("where", [2, 27])
def test_worst_step_in_either_order(where):
    delays = staircase()
    for code in range(where + 1, 32):
        delays[code] += 14e-12
    figures = stepped.summary(delays)
    assert figures["step_ps"] == pytest.approx(24.0)
    assert figures["step_code"] == where

    # the least step likewise, early or late in the line
    delays = staircase()
    for code in range(where + 1, 32):
        delays[code] -= 7e-12
    figures = stepped.summary(delays)
    assert figures["min_step_ps"] == pytest.approx(3.0)
    assert figures["min_step_code"] == where


def test_summary_rejects_bad_input():
    with pytest.raises(ValueError):
        stepped.summary({})
    with pytest.raises(ValueError, match="contiguous"):
        stepped.summary({0: 1e-10, 1: 2e-10, 3: 3e-10})
    with pytest.raises(ValueError, match="finite"):
        stepped.summary({0: 1e-10, 1: math.nan})
    with pytest.raises(ValueError):
        stepped.summary({0: 1e-10})
    with pytest.raises(ValueError, match="not one step"):
        stepped.schedule([3, 5])
    with pytest.raises(ValueError):
        stepped.schedule([])


def test_supply_from_header():
    assert stepped.supply("* corner\n.param vdd=1.14\n") == pytest.approx(1.14)
    with pytest.raises(ValueError):
        stepped.supply("* corner without a supply\n")


# composed bench: a synthetic line with known segment delays

PS = 1e-12
CELLS = 16


def segments():
    """Rising delays of the synthetic line in picoseconds. Every falling hop is 1 ps shorter."""
    return {
        "forward_pass": [80.0] * CELLS,
        "forward_turn": [85.0] * (CELLS - 1) + [80.0],
        "inner_pass": 30.0,
        "inner_turn": 33.0,
        "turn": [100.0 + cell for cell in range(CELLS)],
        "turn_top": 120.0,
        "return": [90.0] * (CELLS - 1),
        "tail_pass": [(150.0, 285.0 + 10 * fine, 150.0) for fine in range(8)],
        "tail_turn": [(100.0, 250.0 + 10 * fine, 150.0) for fine in range(8)],
    }


def node_times(when, up, jumped, code_at, decoded_at=None):
    """Crossing time at every probed node for one input edge, with in-flight tails spoiled by 25 ps.

    decoded_at gives the code that the fine stage and half cell see, which lags code_at through the
    settling window after the jump. An edge that enters r0 within 0.6 ns after the window closes
    is spoiled by 6 ps.
    """
    decoded_at = decoded_at or (lambda instant: (code_at(instant), False))
    line = segments()
    slower = 0.0 if up else 1.0
    hop = lambda value: (value - slower) * PS  # noqa: E731
    forward, inner = [when], []
    for cell in range(CELLS):
        inner.append(forward[-1] + hop(line["inner_turn" if jumped else "inner_pass"]))
        forward.append(forward[-1] + hop(line["forward_turn" if jumped else "forward_pass"][cell]))
    if jumped:
        back = [forward[cell] + hop(line["turn"][cell]) for cell in range(CELLS)]
    else:
        back = [0.0] * CELLS
        back[CELLS - 1] = forward[CELLS - 1] + hop(line["turn_top"])
        for cell in range(CELLS - 2, -1, -1):
            back[cell] = back[cell + 1] + hop(line["return"][cell])
    code, recent = decoded_at(back[0])
    tail = line["tail_pass" if code >> 3 & 1 else "tail_turn"][code & 7]
    hout = back[0] + hop(tail[0])
    out = hout + hop(tail[1])
    strobe = out + hop(tail[2]) - (6 * PS if recent else 0.0)
    if decoded_at(strobe)[0] != code:
        hout, out, strobe = hout + 25 * PS, out + 25 * PS, strobe + 25 * PS
    times = {"in": when, "xline.xchain.hout": hout, "out": out, "strobe": strobe}
    times |= {f"xline.xchain.x{cell}": forward[cell] for cell in range(1, CELLS + 1)}
    times |= {f"xline.xchain.r{cell}": back[cell] for cell in range(CELLS)}
    times |= {node: inner[cell] for cell, node in enumerate(bench.INNER)}
    return times


def synthetic_run(folder, drop=None, spoil=None, window=6.5e-9, stuck=None):
    """wave.txt of a run of the bench's plan on the synthetic line, with the plan and the run's end.

    For window after the jump the decoder holds the fine code at 7 and the half cell passing. With
    stuck, that fine bit or select never leaves the level it had before the jump.
    """
    steps, halves = bench.plan()
    changes = [(bench.change_time(half), code) for code, half in steps]
    jump = dict((code, when) for when, code in changes)[0]
    stop = bench.change_time(halves) + 0.2e-9

    def code_at(when):
        return [code for change, code in changes if change - bench.EDGE / 2 <= when][-1] \
            if when >= changes[0][0] else steps[0][0]

    def decoded_at(when):
        code = code_at(when)
        if jump <= when < jump + window:
            return code | 15, False
        return code, jump + window <= when < jump + window + 0.6e-9

    # every node's crossings without the edges in flight at the jump
    # The first edge after the jump is dropped too where the directions would not alternate.
    nodes = [node for node in bench.chain_nodes() if node not in bench.DECODER]
    edges = {node: [] for node in nodes}
    count = int((stop - bench.START) / (bench.PERIOD / 2))
    for index in range(count):
        when = bench.START + index * bench.PERIOD / 2
        times = node_times(when, index % 2 == 0, when >= jump, code_at, decoded_at)
        for node in nodes:
            if times[node] < stop:
                edges[node].append((times[node], index % 2 == 0, when >= jump))
    for node in nodes:
        before = [edge for edge in edges[node] if not edge[2] and edge[0] < jump]
        after = [edge for edge in edges[node] if edge[2]]
        if before and after and before[-1][1] == after[0][1]:
            after.pop(0)
        edges[node] = before + after

    # square waves with 40 ps edges centred on each crossing, the inner nodes inverted
    corners = {}
    for node in nodes:
        level = 1.2 if node in bench.INNER else 0.0
        t, v = [0.0], [level]
        for when, up, _ in edges[node]:
            t += [when - 20 * PS, when + 20 * PS]
            v += [level, 1.2 - level]
            level = 1.2 - level
        t.append(stop)
        v.append(level)
        corners[node] = (np.array(t), np.array(v))
    # decoder outputs with 100 ps edges, each on its own grid
    decoder = {"xline.fine0": lambda code: code & 1, "xline.fine1": lambda code: code >> 1 & 1,
               "xline.fine2": lambda code: code >> 2 & 1, "xline.pass_half": lambda code: code >> 3 & 1,
               "xline.turn_half": lambda code: 1 - (code >> 3 & 1)}
    moves = sorted({when for when, _ in changes} | {jump + window})
    for node, bit in decoder.items():
        level = bit(steps[0][0])
        t, v = [0.0], [1.2 * level]
        for when in moves:
            new = level if node == stuck else bit(decoded_at(when + 1e-12)[0])
            if new != level:
                t += [when, when + 100 * PS]
                v += [1.2 * level, 1.2 * new]
                level = new
        t.append(stop)
        v.append(1.2 * level)
        corners[node] = (np.array(t), np.array(v))
    nodes = bench.chain_nodes()

    axis = np.unique(np.round(np.concatenate([t for t, _ in corners.values()]), 16))
    columns = [axis] + [np.interp(axis, *corners[node]) for node in nodes]
    names = ["time"] + [f"v({node})" for node in nodes]
    if drop:
        index = names.index(f"v({drop})")
        del names[index], columns[index]
    data = np.column_stack(columns)
    if spoil:
        data[len(axis) // 2, 3] = math.nan
    path = Path(folder) / "wave.txt"
    with path.open("w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.12e")
    return path, steps, halves


def composed(tmp_path, **spoilers):
    path, steps, halves = synthetic_run(tmp_path, **spoilers)
    time_axis, waves = bench.read_waves(path, bench.chain_nodes())
    found = bench.measure(time_axis, waves, 1.2, steps, halves)
    return found, bench.compose(found)


def test_composed_known_answer(tmp_path):
    found, delays = composed(tmp_path)
    print("forward with the next cell turning (ps)", [round(pair[0] / PS, 2) for pair in found["forward_turn"]])

    # sums worked by hand, rising then falling
    known = {0: (600, 596), 16: (773, 767), 37: (994, 986), 232: (3081, 3049), 249: (3265, 3231),
             255: (3325, 3291)}
    for code, (rise, fall) in known.items():
        print(f"code {code}: {delays[code][0] / PS:.2f} and {delays[code][1] / PS:.2f} ps")
        assert delays[code][0] / PS == pytest.approx(rise, abs=0.05)
        assert delays[code][1] / PS == pytest.approx(fall, abs=0.05)
    assert sorted(delays) == list(range(256))


def base_found():
    line = segments()

    def pair(value, hops=1):
        return (value * PS, (value - hops) * PS)

    return {
        "forward_pass": [pair(value) for value in line["forward_pass"][:CELLS - 1]],
        "forward_turn": [pair(value) for value in line["forward_turn"][:CELLS - 1]],
        "forward_in": [pair(line["inner_pass"])] * (CELLS - 1),
        "forward_out": [((value - line["inner_turn"]) * PS,) * 2 for value in line["forward_turn"][:CELLS - 1]],
        "turn": [pair(value) for value in line["turn"]],
        "turn_top": pair(line["turn_top"]),
        "return": [pair(value) for value in line["return"]],
        "tail_pass": {fine: pair(sum(parts), 3) for fine, parts in enumerate(line["tail_pass"])},
        "tail_turn": {fine: pair(sum(parts), 3) for fine, parts in enumerate(line["tail_turn"])},
    }


@pytest.mark.parametrize("cell, code", [(1, 15), (14, 223)])
def test_composed_worst_step_either_end(cell, code):
    found = base_found()
    rise, fall = found["turn"][cell]
    found["turn"][cell] = (rise + 30 * PS, fall + 30 * PS)
    delays = bench.compose(found)
    figures = bench.summary({key: (value[0] + value[1]) / 2 for key, value in delays.items()})
    print(f"turn of cell {cell} 30 ps long: step {figures['step_ps']:.2f} ps at code {figures['step_code']}")
    assert figures["step_code"] == code
    assert figures["step_ps"] > 40


@pytest.mark.parametrize("half", ["forward_in", "forward_out"])
def test_composed_split_forward_delay(half):
    found = base_found()
    plain = bench.compose(found)
    found[half][0] = (95 * PS, 94 * PS)
    found["forward_turn"][0] = (200 * PS, 200 * PS)
    moved = bench.compose(found)

    # only the codes that turn in cell 1 take either half of cell 0's forward delay
    changed = [code for code in range(256) if abs(moved[code][0] - plain[code][0]) > 1e-15]
    print(f"{half} of cell 0 changed: codes {changed[0]} to {changed[-1]}")
    assert changed == list(range(16, 32))


def test_composed_bad_input(tmp_path):
    with pytest.raises(ValueError, match="no column"):
        composed(tmp_path, drop="xline.xchain.r7")
    with pytest.raises(ValueError, match="no column"):
        composed(tmp_path, drop="xline.xchain.xcell3.forward")
    with pytest.raises(ValueError, match="non-finite"):
        composed(tmp_path, spoil=True)
    found = base_found()
    del found["tail_turn"][3]
    with pytest.raises(ValueError, match="fine codes"):
        bench.compose(found)
    found = base_found()
    found["return"][4] = (math.nan, 90 * PS)
    with pytest.raises(ValueError, match="not finite"):
        bench.compose(found)
    with pytest.raises(ValueError, match="needs"):
        bench.compose({**base_found(), "turn": base_found()["turn"][:-1]})
    with pytest.raises(ValueError, match="needs"):
        bench.compose({**base_found(), "forward_out": base_found()["forward_out"][:-1]})
    with pytest.raises(OSError):
        bench.read_waves(tmp_path / "none.txt", bench.chain_nodes())


def test_follow_edges():
    period = bench.PERIOD
    source = (np.arange(24) * period / 2 + 1e-9, np.arange(24) % 2 == 0)
    delays = np.where(source[1], 100 * PS, 90 * PS)
    target = (source[0] + delays, source[1])
    rise, fall = bench.follow([source, target], 0.0, 20e-9, steady=bench.STEADY)
    assert rise / PS == pytest.approx(100)
    assert fall / PS == pytest.approx(90)

    # an inverting node goes the wrong way
    with pytest.raises(ValueError, match="wrong way"):
        bench.follow([source, (target[0], ~target[1])], 0.0, 20e-9)

    # a delay that still moves, or too few edges in the window
    moving = (source[0] + delays + np.arange(24) * 1 * PS, source[1])
    with pytest.raises(ValueError, match="still moves"):
        bench.follow([source, moving], 0.0, 20e-9, steady=bench.STEADY)
    with pytest.raises(ValueError, match="edges between"):
        bench.follow([source, target], 9.6e-9, 20e-9, steady=bench.STEADY)


def test_follow_leaves_out_edges_at_a_code_change():
    period = bench.PERIOD
    source = (np.arange(24) * period / 2 + 1e-9, np.arange(24) % 2 == 0)
    delays = np.where(source[1], 100 * PS, 90 * PS)

    # the last rising edge starts 50 ps after a code change and comes out 4 ps late
    spoiled = delays.copy()
    spoiled[22] += 4 * PS
    target = (source[0] + spoiled, source[1])
    change = source[0][22] - 50 * PS
    rise, _ = bench.follow([source, target], 0.0, 20e-9)
    print(f"rising delay with the spoiled edge {rise / PS:.3f} ps")
    assert rise / PS == pytest.approx(100.5)
    rise, fall = bench.follow([source, target], 0.0, 20e-9, quiet=[change])
    assert rise / PS == pytest.approx(100)
    assert fall / PS == pytest.approx(90)


def test_code_zero_tail_waits_for_the_decoder(tmp_path, monkeypatch):
    found, delays = composed(tmp_path, window=6.5e-9)
    print(f"code 0 after a 6.5 ns window: {delays[0][0] / PS:.2f} and {delays[0][1] / PS:.2f} ps")
    assert delays[0][0] / PS == pytest.approx(600, abs=0.05)
    assert delays[0][1] / PS == pytest.approx(596, abs=0.05)

    # without the wait the edges just after the window are taken
    monkeypatch.setattr(bench, "TAIL_SETTLE", 0.0)
    found, delays = composed(tmp_path, window=6.5e-9)
    print(f"code 0 without the wait: {delays[0][0] / PS:.2f} ps")
    assert delays[0][0] / PS < 599.5


def test_decoder_that_does_not_settle(tmp_path):
    with pytest.raises(ValueError, match="not at the level"):
        composed(tmp_path, stuck="xline.fine1")
    with pytest.raises(ValueError, match="not at the level"):
        composed(tmp_path, stuck="xline.turn_half")

    # a window that closes too late for two clean edges of each direction
    with pytest.raises(ValueError, match="edges between"):
        composed(tmp_path, window=10.8e-9)


def test_decoder_settled_known_time():
    axis = np.linspace(0.0, 10e-9, 1001)
    falling = np.interp(axis, [0.0, 4e-9, 4.2e-9, 10e-9], [1.2, 1.2, 0.0, 0.0])
    waves = {node: np.zeros_like(axis) for node in bench.DECODER}
    waves["xline.turn_half"] = np.full_like(axis, 1.2)
    waves["xline.fine2"] = falling
    settled = bench.decoder_settled(axis, waves, 1.2, 0, 1e-9, 10e-9)
    print(f"settled at {settled * 1e9:.3f} ns")
    assert settled == pytest.approx(4.18e-9, abs=0.011e-9)
    assert bench.decoder_settled(axis, waves, 1.2, 0, 5e-9, 10e-9) == pytest.approx(5e-9)

    # the same wave read as a code with fine2 high never reaches its level
    with pytest.raises(ValueError, match="fine2"):
        bench.decoder_settled(axis, waves, 1.2, 4, 1e-9, 10e-9)
