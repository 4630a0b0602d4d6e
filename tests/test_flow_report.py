# ==============================================================================
# test_flow_report.py  Flow report parsing and controller output bounds
# ==============================================================================
import pathlib

import pytest

from nectile import ctrl_timing, flow_report

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "ctrl"

SLACK = """setup_slack_slow = 0.1250
hold_slack_slow = 0.3000
setup_slack_fast = 2.5000
hold_slack_fast = -0.0400
"""


# ------------------------------------------------------------------------------
# Slack and violations
# ------------------------------------------------------------------------------

def test_slack_known_answer():
    slack = flow_report.read_slack(SLACK)
    assert slack[("setup", "slow")] == pytest.approx(0.125)
    assert slack[("hold", "fast")] == pytest.approx(-0.04)
    assert slack[("setup", "fast")] == pytest.approx(2.5)


def test_slack_garbled_or_missing_fails():
    with pytest.raises(flow_report.ReportError):
        flow_report.read_slack(SLACK.replace("0.1250", "0.12a"))
    with pytest.raises(flow_report.ReportError):
        flow_report.read_slack("\n".join(SLACK.splitlines()[:3]))
    with pytest.raises(flow_report.ReportError):
        flow_report.read_slack(SLACK + "setup_slack_slow = 0.2000\n")


def test_drc_and_antenna_counts():
    drc = "violation type: Short\n  srcs: net1 net2\nviolation type: EOL\n  srcs: net3\n"
    assert flow_report.count_drc(drc) == 2
    assert flow_report.count_drc("") == 0
    assert flow_report.count_antenna("[INFO ANT-0002] Found 3 net violations.\n") == 3
    assert flow_report.count_antenna("Found 0 net violations.\n") == 0
    with pytest.raises(flow_report.ReportError):
        flow_report.count_antenna("antenna check done\n")


def test_missing_report_folder_fails(tmp_path, capsys):
    assert flow_report.main([str(tmp_path)]) == 1


# ------------------------------------------------------------------------------
# Output bounds for the co-simulation
# ------------------------------------------------------------------------------

def test_output_delays_known_answer():
    delays = ctrl_timing.read_output_delays(CASES / "constraint_good.sdc")
    assert delays["wwlen"] == pytest.approx(0.40e-9)
    assert delays["din_l"] == pytest.approx(1.00e-9)
    assert delays["addr_l"] == pytest.approx(1.20e-9)


def test_output_delays_garbled_or_missing_fails():
    for name in ("constraint_garbled.sdc", "constraint_missing.sdc", "no_such_file.sdc"):
        with pytest.raises((ctrl_timing.TimingError, OSError)):
            ctrl_timing.read_output_delays(CASES / name)


def test_output_groups():
    assert ctrl_timing.group_of("addr_l5") == "addr_l"
    assert ctrl_timing.group_of("din_l31") == "din_l"
    assert ctrl_timing.group_of("pre_n") == "pre_n"
    with pytest.raises(ctrl_timing.TimingError):
        ctrl_timing.group_of("dout3")


def test_project_constraints_cover_every_output():
    delays = ctrl_timing.read_output_delays()
    assert set(delays) == set(ctrl_timing.OUTPUTS)
