# Flow runner's readers against known reports

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("flow_runner", Path(__file__).resolve().parent.parent / "benches" / "flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)


# Flow steps in make's output

def test_steps_from_make_output():
    assert flow.step_name("/opt/orfs/flow/scripts/flow.sh 5_2_route detail_route") == "5_2_route"
    line = "/opt/orfs/flow/scripts/synth.sh /opt/orfs/flow/scripts/synth.tcl /run/logs/sky130hd/testmode/base/1_2_yosys.log"
    assert flow.step_name(line) == "1_2_yosys"
    assert flow.step_name("(env time stdbuf -o L /flow/scripts/klayout.sh -zz -rd in_gds=\"x.gds\" \\") == "klayout drc"
    assert flow.step_name("[INFO DRT-0199]   Number of violations = 0.") is None


# Router and KLayout DRC counts

def test_route_report_counts_each_violation():
    text = ("violation type: Metal Spacing\n\tsrcs: net:VSS net:a\n\tbbox = (1, 2) - (3, 4) on Layer met3\n"
            "violation type: Short\n\tsrcs: net:b net:c\n\tbbox = (1, 2) - (3, 4) on Layer met1\n")
    assert flow.route_violations(text) == 2
    assert flow.route_violations("") == 0


def test_klayout_count_must_be_a_number():
    assert flow.klayout_markers("0\n") == 0
    assert flow.klayout_markers("12") == 12
    for text in ("", "none", "3 4"):
        with pytest.raises(flow.FlowError):
            flow.klayout_markers(text)


def test_missing_or_odd_metric_fails():
    metrics = {"a": 3, "b": None, "c": "0", "d": True}
    assert flow.metric(metrics, "a") == 3
    for name in ("b", "c", "d", "e"):
        with pytest.raises(flow.FlowError):
            flow.metric(metrics, name)


# STA slack lines

STA = """\
Found 3 unannotated drivers.
slack max clk 66.964 pass$_DFFE_PN0P_/D
slack max clk 67.5 done$_DFFE_PN0P_/D
slack min clk 0.64 shift[1]$_DFF_PN0_/D
slack max asynchronous 69.99 en_sync[1]$_DFF_PN0_/RESET_B
slack min asynchronous 0.158 shift[3]$_DFF_PN0_/RESET_B
"""


def test_worst_slack_of_each_group():
    worst = flow.corner_slacks(STA, "slow")
    assert worst["max", "clk"] == pytest.approx(66.964)
    assert worst["min", "asynchronous"] == pytest.approx(0.158)


def test_negative_slack_is_kept():
    worst = flow.parse_slacks(STA + "slack min clk -0.02 count[0]/D\n")
    assert worst["min", "clk"] == pytest.approx(-0.02)


def test_missing_group_fails():
    text = "\n".join(line for line in STA.splitlines() if "asynchronous" not in line)
    with pytest.raises(flow.FlowError, match="asynchronous"):
        flow.corner_slacks(text, "fast")


def test_unparsed_slack_line_fails():
    for line in ("slack max clk INF pin", "slack max clk 1.0", "slack typ clk 1.0 pin"):
        with pytest.raises(flow.FlowError):
            flow.parse_slacks(line)
