# ==============================================================================
# test_flow_report.py  Flow report parsing and controller output bounds
# ==============================================================================
import pathlib
import re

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


def output_slack_text(overrides=None, skip=()):
    """A whole output slack report, 0.5 ns everywhere but in overrides."""
    overrides = overrides or {}
    lines = []
    for corner in flow_report.CORNERS:
        for name in ctrl_timing.OUTPUTS:
            for check in flow_report.CHECKS:
                for edge in flow_report.EDGES:
                    key = (name, corner, check, edge)
                    if key not in skip:
                        lines.append(f"{name:8s} {corner:5s} {check:9s} {edge:5s} {overrides.get(key, 0.5):8.4f}")
    return "\n".join(lines) + "\n"


def test_output_slack_known_answer():
    text = output_slack_text({("park", "slow", "latest", "fall"): -0.0123, ("read_q", "fast", "earliest", "rise"): 0.04})
    slack = flow_report.read_output_slack(text)
    assert len(slack) == len(ctrl_timing.OUTPUTS) * 2 * 3 * 2
    assert slack[("park", "slow", "latest", "fall")] == pytest.approx(-0.0123)
    figures = flow_report.output_figures(slack)
    assert figures["output_slack_slow_ns"] == pytest.approx(-0.0123)
    assert figures["park_slack_slow_ns"] == pytest.approx(-0.0123)
    assert figures["park_slack_fast_ns"] == pytest.approx(0.5)
    assert figures["read_q_slack_fast_ns"] == pytest.approx(0.04)
    assert figures["output_slack_fast_ns"] == pytest.approx(0.04)
    assert figures["addr_l_slack_slow_ns"] == pytest.approx(0.5)


def test_output_slack_garbled_missing_or_unknown_fails():
    good = output_slack_text()
    with pytest.raises(flow_report.ReportError):
        flow_report.read_output_slack(good.replace("0.5000", "0.5O00", 1))
    with pytest.raises(flow_report.ReportError):
        flow_report.read_output_slack(output_slack_text(skip={("pre_n", "fast", "opening", "rise")}))
    with pytest.raises(flow_report.ReportError):
        flow_report.read_output_slack(good + "pre_n    fast  opening   rise    0.5000\n")
    with pytest.raises(flow_report.ReportError):
        flow_report.read_output_slack(good + "rwlen    fast  opening   rise    0.5000\n")
    with pytest.raises(flow_report.ReportError):
        flow_report.read_output_slack(good + "pre_n    typ   opening   rise    0.5000\n")
    with pytest.raises(flow_report.ReportError):
        flow_report.read_output_slack("")


def test_drc_and_antenna_counts():
    drc = "violation type: Short\n  srcs: net1 net2\nviolation type: EOL\n  srcs: net3\n"
    assert flow_report.count_drc(drc) == 2
    assert flow_report.count_drc("") == 0
    assert flow_report.count_antenna("[INFO ANT-0002] Found 3 net violations.\n") == 3
    assert flow_report.count_antenna("Found 0 net violations.\n") == 0
    with pytest.raises(flow_report.ReportError):
        flow_report.count_antenna("antenna check done\n")


def test_last_check_counts():
    log = "[INFO ANT-0002] Found 4 net violations.\n[INFO ANT-0002] Found 1 net violations.\n"
    assert flow_report.count_antenna(log) == 1
    log = "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0002] Found 5 net violations.\n"
    assert flow_report.count_antenna(log) == 5
    log = "[INFO DRT-0199]   Number of violations = 7.\n[INFO DRT-0199]   Number of violations = 2.\n"
    assert flow_report.last_router_count(log) == 2
    with pytest.raises(flow_report.ReportError):
        flow_report.last_router_count("[INFO DRT-0198] Complete detail routing.\n")


def test_figures_of_a_clean_run():
    values = flow_report.figures(CASES / "flow_clean" / "reports", CASES / "flow_clean" / "logs")
    assert values == {
        "hold_slack_fast_ns": pytest.approx(0.085),
        "hold_slack_slow_ns": pytest.approx(0.31),
        "setup_slack_fast_ns": pytest.approx(0.0),
        "setup_slack_slow_ns": pytest.approx(0.062),
        "output_slack_slow_ns": pytest.approx(0.019),
        "addr_l_slack_slow_ns": pytest.approx(0.5),
        "read_q_slack_slow_ns": pytest.approx(0.2537),
        "write_q_slack_slow_ns": pytest.approx(0.5),
        "pre_n_slack_slow_ns": pytest.approx(0.019),
        "park_slack_slow_ns": pytest.approx(0.031),
        "din_l_slack_slow_ns": pytest.approx(0.5),
        "output_slack_fast_ns": pytest.approx(0.0104),
        "addr_l_slack_fast_ns": pytest.approx(0.0104),
        "read_q_slack_fast_ns": pytest.approx(0.5),
        "write_q_slack_fast_ns": pytest.approx(0.5),
        "pre_n_slack_fast_ns": pytest.approx(0.5),
        "park_slack_fast_ns": pytest.approx(0.5),
        "din_l_slack_fast_ns": pytest.approx(0.012),
        "drc_violations": 0,
        "antenna_violations": 0,
    }


def test_drc_report_against_router_log_fails():
    with pytest.raises(flow_report.ReportError):
        flow_report.figures(CASES / "flow_mismatch" / "reports", CASES / "flow_mismatch" / "logs")


def test_missing_report_folder_fails(tmp_path):
    assert flow_report.main([str(tmp_path), str(tmp_path)]) == 1
    assert flow_report.main([str(CASES / "flow_clean" / "reports"), str(tmp_path)]) == 1


# ------------------------------------------------------------------------------
# Output bounds for the co-simulation
# ------------------------------------------------------------------------------

TERNARY = re.compile(r"^\{tlogic < (\S+) \? max\(tlogic, (\S+)\) : max\(tlogic, (\S+)\)\}$")


def delay_at(expression, tlogic):
    """Value of a co-simulation delay expression at one corner's tlogic."""
    match = TERNARY.match(expression)
    assert match, expression
    threshold, earliest, latest = map(float, match.groups())
    return max(tlogic, earliest) if tlogic < threshold else max(tlogic, latest)


def test_output_delays_known_answer():
    latest = ctrl_timing.read_output_delays(CASES / "constraint_good.sdc")
    assert latest["write_q"] == pytest.approx((0.40e-9, 0.40e-9))
    assert latest["din_l"] == pytest.approx((1.00e-9, 1.00e-9))
    assert latest["addr_l"] == pytest.approx((1.20e-9, 1.20e-9))
    earliest = ctrl_timing.read_output_delays(CASES / "constraint_good.sdc", "tco_min")
    assert earliest["write_q"] == pytest.approx((0.08e-9, 0.08e-9))
    assert earliest["addr_l"] == pytest.approx((0.12e-9, 0.12e-9))


def test_output_delays_by_edge():
    latest = ctrl_timing.read_output_delays(CASES / "constraint_good.sdc")
    assert latest["pre_n"] == pytest.approx((0.30e-9, 0.50e-9))
    bounds = ctrl_timing.read_output_bounds(CASES / "constraint_good.sdc")
    assert bounds["pre_n"]["rise"] == pytest.approx((0.05e-9, 0.30e-9))
    assert bounds["pre_n"]["fall"] == pytest.approx((0.05e-9, 0.50e-9))


def test_output_bounds_pair_each_output():
    bounds = ctrl_timing.read_output_bounds(CASES / "constraint_good.sdc")
    assert bounds["addr_l"]["rise"] == pytest.approx((0.12e-9, 1.20e-9))
    assert bounds["write_q"]["fall"] == pytest.approx((0.08e-9, 0.40e-9))


def test_output_delays_garbled_or_missing_fails():
    for name in ("constraint_garbled.sdc", "constraint_missing.sdc", "constraint_unbraced.sdc",
                 "no_such_file.sdc"):
        with pytest.raises((ctrl_timing.TimingError, OSError)):
            ctrl_timing.read_output_delays(CASES / name)
    with pytest.raises(ctrl_timing.TimingError):
        ctrl_timing.read_output_delays(CASES / "constraint_min_garbled.sdc", "tco_min")
    with pytest.raises(ctrl_timing.TimingError):
        ctrl_timing.read_output_bounds(CASES / "constraint_min_above_max.sdc")
    with pytest.raises(ctrl_timing.TimingError):
        ctrl_timing.read_output_delays(CASES / "constraint_good.sdc", "tco_typ")


def test_cosim_delay_takes_latest_slow_and_earliest_fast():
    expression = ctrl_timing.cosim_delay(0.12e-9, 0.80e-9)
    assert delay_at(expression, 2.0e-10) == pytest.approx(0.80e-9)
    assert delay_at(expression, 1.0e-10) == pytest.approx(0.80e-9)
    assert delay_at(expression, 0.6e-10) == pytest.approx(0.12e-9)


def test_cosim_delay_never_below_tlogic():
    expression = ctrl_timing.cosim_delay(0.05e-9, 0.10e-9)
    assert delay_at(expression, 0.6e-10) == pytest.approx(0.06e-9)
    assert delay_at(expression, 2.0e-10) == pytest.approx(0.20e-9)


def test_cosim_delay_rejects_swapped_bounds():
    with pytest.raises(ctrl_timing.TimingError):
        ctrl_timing.cosim_delay(0.80e-9, 0.12e-9)
    with pytest.raises(ctrl_timing.TimingError):
        ctrl_timing.cosim_delay(0.0, 0.12e-9)


def test_output_groups():
    assert ctrl_timing.group_of("addr_l5") == "addr_l"
    assert ctrl_timing.group_of("din_l31") == "din_l"
    assert ctrl_timing.group_of("pre_n") == "pre_n"
    assert ctrl_timing.group_of("read_q") == "read_q"
    with pytest.raises(ctrl_timing.TimingError):
        ctrl_timing.group_of("dout3")
    with pytest.raises(ctrl_timing.TimingError):
        ctrl_timing.group_of("rwlen")


def test_project_constraints_cover_every_output():
    bounds = ctrl_timing.read_output_bounds()
    assert set(bounds) == set(ctrl_timing.OUTPUTS)


def test_project_qualifiers_hold_past_the_fall():
    bounds = ctrl_timing.read_output_bounds()
    for name in ("read_q", "write_q"):
        for edge in ("rise", "fall"):
            earliest, latest = bounds[name][edge]
            assert earliest >= 0.10e-9
            assert latest <= 2.0e-9


def test_controller_netlist_delays_follow_the_bounds():
    from nectile import emit

    models = {}
    for line in emit.controller_netlist(delays="bounds").splitlines():
        match = re.match(r"^\.model ctrl_delay_(\w+) d_buffer\(rise_delay=(\{.*?\}) fall_delay=(\{.*?\})\)$", line)
        if match:
            models[match.group(1)] = (match.group(2), match.group(3))
    assert set(models) == set(ctrl_timing.OUTPUTS) | {"addr_en"}

    bounds = ctrl_timing.read_output_bounds()
    bounds["addr_en"] = ctrl_timing.read_gate_bounds()
    for name, (rise, fall) in models.items():
        for expression, edge in ((rise, "rise"), (fall, "fall")):
            earliest, latest = bounds[name][edge]
            assert delay_at(expression, 2.0e-10) == pytest.approx(max(2.0e-10, latest))
            assert delay_at(expression, 0.6e-10) == pytest.approx(max(0.6e-10, earliest))


def test_controller_netlist_defaults_to_the_bounds():
    from nectile import emit

    assert emit.controller_netlist() == emit.controller_netlist(delays="bounds")
    text = emit.controller_netlist(delays="tlogic")
    assert ".model ctrl_delay d_buffer(rise_delay={tlogic} fall_delay={tlogic})" in text
    assert "ctrl_delay_addr_l" not in text
    with pytest.raises(emit.EmitError):
        emit.controller_netlist(delays="slowest")
