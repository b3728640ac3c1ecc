"""Parameter file source"""

from mulstro.model.parameters import netlist_kind


def test_extracted_cells_named(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench model\n* delay_fine, extracted by Magic\n.subckt delay_fine a b\n.ends\n"
                       "* delay_coarse, extracted by Magic\n.subckt delay_coarse a b\n.ends\n")
    assert netlist_kind(netlist) == "schematic with delay_coarse and delay_fine extracted"


def test_schematic_only(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench model\n.subckt delay_fine a b\n.ends\n")
    assert netlist_kind(netlist) == "schematic"


def test_missing_netlist_fails(tmp_path):
    try:
        netlist_kind(tmp_path / "absent.spice")
    except FileNotFoundError:
        return
    raise AssertionError("a missing netlist gave a kind")
