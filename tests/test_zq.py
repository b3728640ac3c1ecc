"""ZQ bench"""

import importlib.util
import shutil
from pathlib import Path

import pytest

BENCH_PATH = Path(__file__).resolve().parent.parent / "benches" / "zq" / "zq.py"
_spec = importlib.util.spec_from_file_location("zq_bench", BENCH_PATH)
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

VDDQ = 1.2
NODE = [share * VDDQ for share in bench.NODE_SHARES]


def resistor_currents(ohm, supply=None):
    """Ammeter currents from the node into a linear leg: to ground, or from VDDQ when supply is set."""
    if supply is None:
        return [volts / ohm for volts in NODE]
    return [-(supply - volts) / ohm for volts in NODE]


def sweep_log(pad=lambda code: 0.3 + 0.006 * code, copy_ohm=lambda code: 240.0, pd_ohm=lambda code: 400.0 - 2.0 * code,
              trips=None, codes=range(bench.CODES), reference=0.6):
    """A sweep log as ngspice prints it, from linear legs."""
    trips = trips or {state: (-0.0002, 0.0002) for state in bench.STATES}
    lines = [f"reference {reference}"]
    for code in codes:
        bits = " ".join(str(code >> bit & 1) for bit in range(bench.BITS - 1, -1, -1))
        lines.append(f"point {bits} pad " + " ".join([f"{pad(code):.6g}"] * len(NODE))
                     + " node " + " ".join(f"{volts:.6g}" for volts in NODE)
                     + " copy " + " ".join(f"{amps:.6g}" for amps in resistor_currents(copy_ohm(code), VDDQ))
                     + " pulldown " + " ".join(f"{amps:.6g}" for amps in resistor_currents(pd_ohm(code))))
    for code in bench.CHECK_CODES:
        lines.append(f"check {code} {VDDQ * pd_ohm(code) / (pd_ohm(code) + copy_ohm(code)):.6g}")
    for (select, swap), (low, high) in trips.items():
        lines.append(f"trip {select} {swap} {low} {high}")
    return "\n".join(lines) + "\n"


def test_crossing_of_two_linear_legs():
    # 240 ohm up against 240 ohm down sits at VDDQ/2, against 120 ohm at VDDQ/3 (outside the forced span)
    half = bench.crossing(NODE, resistor_currents(240.0, VDDQ), resistor_currents(240.0))
    third = bench.crossing(NODE, resistor_currents(240.0, VDDQ), resistor_currents(120.0))
    print("crossings", half, third)
    assert half == pytest.approx(0.6, abs=1e-6)
    assert third == pytest.approx(0.4, abs=1e-6)
    assert bench.crossing(NODE, resistor_currents(120.0, VDDQ), resistor_currents(240.0)) == pytest.approx(0.8, abs=1e-6)


def test_crossing_rejects_garbled_input():
    with pytest.raises(bench.ZQError):
        bench.crossing(list(reversed(NODE)), resistor_currents(240.0, VDDQ), resistor_currents(240.0))
    with pytest.raises(bench.ZQError):
        bench.crossing(NODE, resistor_currents(240.0, VDDQ)[:-1], resistor_currents(240.0))
    with pytest.raises(bench.ZQError, match="fall"):
        # a leg whose current runs the wrong way
        bench.crossing(NODE, [-amps for amps in resistor_currents(240.0, VDDQ)], resistor_currents(240.0))


def test_sweep_log_gives_tables():
    sweep = bench.parse_sweep(sweep_log())
    pullup, pulldown = bench.tables(sweep)
    assert sweep["reference"] == 0.6
    assert pullup[50] == pytest.approx(0.6)
    # pull-down code 80 is 240 ohm, equal to the copy
    assert pulldown[7][80] == pytest.approx(0.6, abs=1e-5)
    assert pulldown[7][0] == pytest.approx(1.2 * 400 / 640, abs=1e-5)
    assert bench.check_nodes(sweep, pulldown) < 1e-5
    assert sweep["trips"][(0, 1)] == pytest.approx(0.0)


def test_sweep_log_with_missing_code_fails():
    with pytest.raises(bench.ZQError, match="codes"):
        bench.parse_sweep(sweep_log(codes=range(bench.CODES - 1)))


def test_sweep_log_with_garbled_point_fails():
    text = sweep_log().replace(" copy ", " cpy ", 1)
    with pytest.raises(bench.ZQError, match="garbled"):
        bench.parse_sweep(text)
    with pytest.raises(bench.ZQError, match="garbled"):
        bench.parse_sweep(sweep_log().replace("pad 0.3 ", "pad 0.3x ", 1))


def test_sweep_log_without_reference_or_trip_fails():
    with pytest.raises(bench.ZQError, match="reference"):
        bench.parse_sweep(sweep_log().replace("reference 0.6\n", ""))
    with pytest.raises(bench.ZQError, match="trips"):
        bench.parse_sweep("\n".join(line for line in sweep_log().splitlines() if not line.startswith("trip 1 1")))


def test_trip_at_the_end_of_its_span_fails():
    span = bench.TRIP_SPAN
    trips = {state: (-0.0002, 0.0002) for state in bench.STATES}
    trips[(1, 0)] = (span - 0.0003, span)
    with pytest.raises(bench.ZQError, match="no trip"):
        bench.parse_sweep(sweep_log(trips=trips))


def test_node_check_catches_a_wrong_table():
    sweep = bench.parse_sweep(sweep_log())
    pullup, pulldown = bench.tables(sweep)
    pulldown[64][64] += 0.01
    with pytest.raises(bench.ZQError, match="direct"):
        bench.check_nodes(sweep, pulldown)


def driver_log(pulldown=(0.6, -0.015), pullup=(0.6, 0.01), termination=(0.6, 0.01)):
    return "".join(f"mode {name} {volts} {amps}\n" for name, (volts, amps) in
                   (("pulldown_ohm", pulldown), ("pullup_ohm", pullup), ("termination_ohm", termination)))


def test_driver_figures_are_volts_over_amps():
    ohms = bench.parse_driver(driver_log(termination=(0.6, 0.0125)))
    print("driver", ohms)
    assert ohms == {"pulldown_ohm": pytest.approx(40.0), "pullup_ohm": pytest.approx(60.0),
                    "termination_ohm": pytest.approx(48.0)}


def test_driver_current_the_wrong_way_fails():
    with pytest.raises(bench.ZQError, match="wrong way"):
        bench.parse_driver(driver_log(pulldown=(0.6, 0.015)))
    with pytest.raises(bench.ZQError, match="wrong way"):
        bench.parse_driver(driver_log(pullup=(0.6, -0.01)))


def test_driver_log_missing_a_mode_fails():
    with pytest.raises(bench.ZQError, match="termination_ohm"):
        bench.parse_driver(driver_log().replace("mode termination_ohm", "mode other"))


def test_logic_log_missing_a_figure_fails():
    with pytest.raises(bench.ZQError, match="logic_pd_code"):
        bench.parse_logic("logic_cycles = 3\nlogic_unknown = 0\nlogic_error = 0\nlogic_pu_code = 5\n")


# the logic's search in Icarus, on made-up tables

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")


def search(tmp_path, offset=0.0, **legs):
    """Run zq_cal on linear tables with a comparator offset in volts, as the swap states see it."""
    trips = {(select, 0): (offset - 1e-5, offset + 1e-5) for select in (0, 1)}
    trips |= {(select, 1): (-offset - 1e-5, -offset + 1e-5) for select in (0, 1)}
    sweep = bench.parse_sweep(sweep_log(trips=trips, **legs))
    pullup, pulldown = bench.tables(sweep)
    path = tmp_path / "tables.txt"
    bench.write_tables(path, sweep, pullup, pulldown)
    return bench.run_logic(path, tmp_path)


@needs_icarus
def test_logic_finds_the_nearest_codes(tmp_path):
    # pad crosses 0.6 V at code 50.3, the pull-down matches the copy (code 50) at code 80.4
    found = search(tmp_path, pad=lambda code: 0.6 + 0.006 * (code - 50.3),
                   copy_ohm=lambda code: 240.0 + 2.0 * (50 - code), pd_ohm=lambda code: 400.0 - 1.99 * code)
    print("search", found)
    assert found["error"] == 0 and found["unknown"] == 0
    assert (found["pu_code"], found["pd_code"]) == (50, 80)


@needs_icarus
def test_logic_cancels_a_comparator_offset(tmp_path):
    # 15 mV of offset is 2.5 pad codes: a single pass would land at 48 or 53
    legs = dict(pad=lambda code: 0.6 + 0.006 * (code - 50.3))
    for offset in (0.015, -0.015):
        found = search(tmp_path, offset=offset, **legs)
        print("offset", offset, found)
        assert found["pu_code"] == 50


@needs_icarus
def test_missing_resistor_sets_error_and_keeps_reset_codes(tmp_path):
    # with no resistor the pad sits at VDDQ at every code
    found = search(tmp_path, pad=lambda code: 1.2)
    print("missing resistor", found)
    assert found["error"] == 1 and found["unknown"] == 0
    assert (found["pu_code"], found["pd_code"]) == (64, 64)


@needs_icarus
def test_pulldown_out_of_reach_sets_error(tmp_path):
    # the pull-down never reaches the copy: 1 kohm at every code
    found = search(tmp_path, pad=lambda code: 0.6 + 0.006 * (code - 50.3), pd_ohm=lambda code: 1000.0)
    assert found["error"] == 1
    assert (found["pu_code"], found["pd_code"]) == (64, 64)


def test_tables_file_holds_every_value_in_microvolts(tmp_path):
    sweep = bench.parse_sweep(sweep_log())
    pullup, pulldown = bench.tables(sweep)
    path = tmp_path / "tables.txt"
    bench.write_tables(path, sweep, pullup, pulldown)
    values = [int(line) for line in path.read_text().split()]
    assert len(values) == 1 + 4 + bench.CODES + bench.CODES ** 2
    assert values[0] == 600000 and values[1:5] == [0, 0, 0, 0]
    assert values[5 + 50] == 600000


def test_bench_code_levels_run_from_the_top_bit():
    assert bench.levels(33, 1.2) == [0.0, 1.2, 0.0, 0.0, 0.0, 0.0, 1.2]
    with pytest.raises(bench.ZQError):
        bench.levels(128, 1.2)


def test_supply_comes_from_the_header():
    assert bench.supply("* corner\n.param vdd=1.14\n.param vddq=1.14\n", "vddq") == 1.14
    with pytest.raises(bench.ZQError, match="vddq"):
        bench.supply(".param vdd=1.2\n", "vddq")


def test_code_levels_run_from_the_top_bit():
    assert bench.levels(33, 1.2) == [0.0, 1.2, 0.0, 0.0, 0.0, 0.0, 1.2]
    with pytest.raises(bench.ZQError):
        bench.levels(128, 1.2)
