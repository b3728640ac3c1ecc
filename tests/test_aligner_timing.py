"""Aligner timing script on small netlists"""

import os
import re
import subprocess
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "aligner_timing.tcl"
PORTS = ["  input clk_i;", "  input rst_ni;", "  input [3:0] rx_even_i;", "  input [3:0] rx_odd_i;",
         "  output [7:0] code_o;"]


def chain(falling, stages):
    """A flop on one strobe/4 edge through delay cells into the code register on the rising edge."""
    clock, data = ("clk_n", "rx_even_i[3]") if falling else ("clk_i", "rx_even_i[0]")
    lines = ["module mulstro_aligner (clk_i, rst_ni, rx_even_i, rx_odd_i, code_o);", *PORTS,
             "  wire clk_n;", f"  wire [{stages}:0] delayed;", "  wire [7:0] code_q;",
             "  sg13g2_inv_1 u_clock (.A(clk_i), .Y(clk_n));",
             f"  sg13g2_dfrbpq_1 u_launch (.CLK({clock}), .D({data}), .Q(delayed[0]), .RESET_B(rst_ni));"]
    for stage in range(stages):
        lines.append(f"  sg13g2_dlygate4sd3_1 u_delay{stage} (.A(delayed[{stage}]), .X(delayed[{stage + 1}]));")
    lines += [f"  sg13g2_dfrbpq_1 u_code (.CLK(clk_i), .D(delayed[{stages}]), .Q(code_q[0]), .RESET_B(rst_ni));",
              "  sg13g2_buf_1 u_out (.A(code_q[0]), .X(code_o[0]));", "endmodule"]
    return "\n".join(lines) + "\n"


def no_flops():
    lines = ["module mulstro_aligner (clk_i, rst_ni, rx_even_i, rx_odd_i, code_o);", *PORTS, "  wire [7:0] code_q;",
             "  sg13g2_buf_1 u_code (.A(rst_ni), .X(code_q[0]));",
             "  sg13g2_buf_1 u_out (.A(code_q[0]), .X(code_o[0]));", "endmodule"]
    return "\n".join(lines) + "\n"


def run(tmp_path, text):
    netlist = tmp_path / "aligner.v"
    if text is not None:
        netlist.write_text(text)
    done = subprocess.run(["openroad", "-no_init", "-exit", str(SCRIPT)], cwd=tmp_path, capture_output=True,
                          text=True, timeout=300, env=dict(os.environ, ALIGNER_NETLIST=str(netlist)))
    found = re.search(r"worst setup slack (-?[\d.]+) ns", done.stdout)
    return done.returncode, float(found.group(1)) if found else None


def test_path_from_the_falling_edge_has_half_a_period(tmp_path):
    code, slack = run(tmp_path, chain(True, 3))
    assert code == 1
    assert -0.6 < slack < 0.0


def test_same_path_from_the_rising_edge_passes(tmp_path):
    code, slack = run(tmp_path, chain(False, 3))
    assert code == 0
    assert slack > 0.5


def test_shorter_path_from_the_falling_edge_passes(tmp_path):
    code, slack = run(tmp_path, chain(True, 2))
    assert code == 0
    assert 0.0 < slack < 0.7


def test_path_longer_than_a_period_fails(tmp_path):
    code, slack = run(tmp_path, chain(False, 8))
    assert code == 1
    assert slack < -0.5


def test_netlist_without_a_timed_path_fails(tmp_path):
    code, slack = run(tmp_path, no_flops())
    assert code == 1
    assert slack is None


def test_missing_netlist_fails(tmp_path):
    code, slack = run(tmp_path, None)
    assert code != 0
    assert slack is None
