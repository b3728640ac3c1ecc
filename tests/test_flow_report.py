"""Logic flow report figures"""

import json

import pytest

from mulstro import flow_report

SLACK_REPORT = """Group                                  Slack
--------------------------------------------
path delay                              2.41
clk125                                  0.37
clk250                                  1.42
strobe4_0                              -0.12
strobe4_1                               0.88
"""


def test_worst_slack_takes_the_least_group():
    assert flow_report.worst_slack(SLACK_REPORT) == pytest.approx(-0.12)


def test_worst_slack_in_either_order():
    lines = SLACK_REPORT.splitlines()
    reordered = "\n".join(lines[:2] + lines[2:][::-1]) + "\n"
    assert flow_report.worst_slack(reordered) == pytest.approx(-0.12)


def test_worst_slack_keeps_the_sign():
    positive = SLACK_REPORT.replace("-0.12", " 0.12")
    assert flow_report.worst_slack(positive) == pytest.approx(0.12)


@pytest.mark.parametrize("text", [
    "",
    "No paths found.\n",
    "Group                                  Slack\n--------------------------------------------\n",
    SLACK_REPORT.replace("0.37", "nan"),
    SLACK_REPORT.replace("clk250                                  1.42", "clk250"),
])
def test_worst_slack_fails_on_a_garbled_report(text):
    with pytest.raises(flow_report.ReportError):
        flow_report.worst_slack(text)


def test_route_violations_read_from_the_metrics():
    text = json.dumps({"detailedroute__route__wirelength": 123456, "detailedroute__route__drc_errors": 17})
    assert flow_report.route_violations(text) == 17


@pytest.mark.parametrize("text", ["", "{", json.dumps({"detailedroute__route__wirelength": 1}),
                                  json.dumps({"detailedroute__route__drc_errors": "none"}),
                                  json.dumps({"detailedroute__route__drc_errors": -1})])
def test_route_violations_fail_on_garbled_metrics(text):
    with pytest.raises(flow_report.ReportError):
        flow_report.route_violations(text)


def test_derate_of_the_written_constraints():
    sdc = "create_clock -name clk125 -period 8.0000 [get_ports {clk125_i}]\n" \
          "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
    assert flow_report.derate_pct(sdc) == pytest.approx(5.0)


def test_derate_takes_the_smaller_side_in_either_order():
    early_small = "set_timing_derate -early 0.9800\nset_timing_derate -late 1.0500\n"
    late_small = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0200\n"
    assert flow_report.derate_pct(early_small) == pytest.approx(2.0)
    assert flow_report.derate_pct(late_small) == pytest.approx(2.0)


def test_derate_counts_each_kind_of_delay():
    sdc = ("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
           "set_timing_derate -net_delay -late -data 1.0100\n")
    assert flow_report.derate_pct(sdc) == pytest.approx(1.0)


@pytest.mark.parametrize("sdc", [
    "",
    "set_timing_derate -late 1.0500\n",
    "set_timing_derate -early 0.9500\nset_timing_derate -late -cell_delay 1.0500\n",
    "set_timing_derate -early 0.9500\nset_timing_derate -late high\n",
])
def test_derate_fails_where_a_side_or_kind_is_missing(sdc):
    with pytest.raises(flow_report.ReportError):
        flow_report.derate_pct(sdc)


def test_figures_fail_on_a_missing_report(tmp_path):
    with pytest.raises(flow_report.ReportError):
        flow_report.figures(tmp_path)
