"""Logic flow script: core size and stage times"""

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "flow.py"
_spec = importlib.util.spec_from_file_location("flow_script", SCRIPT)
flow = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(flow)

LEF = """MACRO sg13g2_buf_1
  CLASS CORE ;
  SIZE 1.92 BY 3.78 ;
END sg13g2_buf_1
MACRO sg13g2_nand2_1
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
END sg13g2_nand2_1
MACRO sg13g2_dfrbpq_1
  CLASS CORE ;
  SIZE 12.96 BY 3.78 ;
END sg13g2_dfrbpq_1
"""

STAT = """
=== mulstro_logic ===

      130 5.02E+03 cells
       10      72.576   sg13g2_buf_1
      100     544.32    sg13g2_nand2_1
       20 979.7        sg13g2_dfrbpq_1

   Chip area for module '\\mulstro_logic': 1596.6
"""


def test_cell_areas_from_the_lef():
    areas = flow.cell_areas(LEF)
    assert areas["sg13g2_nand2_1"] == pytest.approx(1.44 * 3.78)
    assert areas["sg13g2_dfrbpq_1"] == pytest.approx(12.96 * 3.78)


def test_unbuffered_area_leaves_out_the_buffers():
    area = flow.unbuffered_area(STAT, flow.cell_areas(LEF))
    assert area == pytest.approx(100 * 1.44 * 3.78 + 20 * 12.96 * 3.78)


def test_unbuffered_area_fails_on_an_unknown_cell():
    with pytest.raises(flow.FlowError):
        flow.unbuffered_area(STAT.replace("sg13g2_nand2_1", "sg13g2_nand9_1"), flow.cell_areas(LEF))


def test_unbuffered_area_fails_without_cells():
    with pytest.raises(flow.FlowError):
        flow.unbuffered_area("=== mulstro_logic ===\n", flow.cell_areas(LEF))


def test_core_holds_the_grown_area_at_the_utilisation():
    core, die = flow.core_box(100000.0, 1.2, 0.6, 20.0)
    width, height = core[2] - core[0], core[3] - core[1]
    assert width * height == pytest.approx(200000.0, rel=0.02)
    assert width * height >= 200000.0
    assert die[2] == pytest.approx(width + 40.0)
    assert round(height / 3.78, 6).is_integer()


def test_core_grows_with_a_lower_utilisation():
    small, _ = flow.core_box(100000.0, 1.2, 0.7, 20.0)
    large, _ = flow.core_box(100000.0, 1.2, 0.5, 20.0)
    assert large[2] > small[2]


def test_stage_times_from_the_logs(tmp_path):
    (tmp_path / "2_1_floorplan.log").write_text(
        "...\nElapsed time: 0:33.71[h:]min:sec. CPU time: user 35.80 sys 2.78 (114%). Peak memory: 321620KB.\n")
    (tmp_path / "5_2_route.log").write_text(
        "Elapsed time: 1:02:03.50[h:]min:sec. CPU time: user 9000.00 sys 20.00 (240%). Peak memory: 1KB.\n")
    found = dict((stage, (wall, cpu)) for stage, wall, cpu in flow.stage_times(tmp_path))
    assert found["2_1_floorplan"] == pytest.approx((33.71, 38.58))
    assert found["5_2_route"] == pytest.approx((3723.5, 9020.0))


def test_stage_times_fail_on_a_log_without_times(tmp_path):
    (tmp_path / "4_1_cts.log").write_text("clock_tree_synthesis\n")
    with pytest.raises(flow.FlowError):
        flow.stage_times(tmp_path)
