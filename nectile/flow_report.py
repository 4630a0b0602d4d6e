# ==============================================================================
# nectile/flow_report.py  Figures of the controller's flow from its reports
# ==============================================================================
import argparse
import pathlib
import re
import sys

from nectile.ctrl_timing import OUTPUTS

CORNERS = ("slow", "fast")
CHECKS = ("latest", "earliest", "opening")
EDGES = ("rise", "fall")
SLACK = re.compile(r"^(setup|hold)_slack_([a-z]+) = (-?[0-9]+\.[0-9]+)$")
OUTPUT_SLACK = re.compile(r"^([a-z_]+)\s+([a-z]+)\s+([a-z]+)\s+([a-z]+)\s+(-?[0-9]+\.[0-9]+)$")
DRC_MARKER = re.compile(r"^\s*violation type:", re.IGNORECASE)
ANTENNA_TOTAL = re.compile(r"^\s*(?:\[INFO ANT-[0-9]+\]\s*)?Found (\d+) net violations\.\s*$")
ROUTER_TOTAL = re.compile(r"^\s*(?:\[INFO DRT-[0-9]+\]\s*)?Number of violations = (\d+)\.?\s*$")


class ReportError(ValueError):
    pass


def read_slack(text):
    """{(kind, corner): slack in ns} from corner_slack.rpt; every line must parse."""
    slack = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = SLACK.match(line.strip())
        if not match:
            raise ReportError(f"unparsed slack line {line!r}")
        key = (match.group(1), match.group(2))
        if key in slack:
            raise ReportError(f"slack {key} given twice")
        slack[key] = float(match.group(3))
    missing = [(kind, corner) for kind in ("setup", "hold") for corner in CORNERS if (kind, corner) not in slack]
    if missing:
        raise ReportError(f"slack missing for {missing}")
    return slack


def read_output_slack(text):
    """{(output, corner, check, edge): slack in ns} from output_slack.rpt.

    Every output must have exactly one row for each corner, check and edge.
    """
    slack = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = OUTPUT_SLACK.match(line.strip())
        if not match:
            raise ReportError(f"unparsed output slack line {line!r}")
        key = match.groups()[:4]
        name, corner, check, edge = key
        if name not in OUTPUTS or corner not in CORNERS or check not in CHECKS or edge not in EDGES:
            raise ReportError(f"unknown output slack row {line.strip()!r}")
        if key in slack:
            raise ReportError(f"output slack {key} given twice")
        slack[key] = float(match.group(5))
    missing = [(name, corner, check, edge) for name in OUTPUTS for corner in CORNERS
               for check in CHECKS for edge in EDGES if (name, corner, check, edge) not in slack]
    if missing:
        raise ReportError(f"output slack missing for {missing[:4]}{' and more' if len(missing) > 4 else ''}")
    return slack


def output_figures(slack):
    """Worst slack of every output at each corner, and the worst over outputs."""
    result = {}
    for corner in CORNERS:
        worst = {name: min(value for (output, at, _, _), value in slack.items() if output == name and at == corner)
                 for name in OUTPUTS}
        result[f"output_slack_{corner}_ns"] = min(worst.values())
        for name in OUTPUTS:
            result[f"{name}_slack_{corner}_ns"] = worst[name]
    return result


def count_drc(text):
    """Violations in the detailed router's DRC report (empty when clean)."""
    return sum(1 for line in text.splitlines() if DRC_MARKER.match(line))


def count_antenna(text):
    """Net violations of the last antenna check in the router's log."""
    totals = [int(match.group(1)) for match in map(ANTENNA_TOTAL.match, text.splitlines()) if match]
    if not totals:
        raise ReportError("no 'Found N net violations.' line in the router's log")
    return totals[-1]


def last_router_count(text):
    """Violations left after the detailed router's last iteration."""
    totals = [int(match.group(1)) for match in map(ROUTER_TOTAL.match, text.splitlines()) if match]
    if not totals:
        raise ReportError("no 'Number of violations = N' line in the router's log")
    return totals[-1]


def figures(reports, logs):
    """The flow's figures from its report and log folders."""
    reports, logs = pathlib.Path(reports), pathlib.Path(logs)
    slack = read_slack((reports / "corner_slack.rpt").read_text())
    result = {f"{kind}_slack_{corner}_ns": value for (kind, corner), value in sorted(slack.items())}
    result.update(output_figures(read_output_slack((reports / "output_slack.rpt").read_text())))

    # The router writes its DRC report only with the final result, empty when
    # clean, so its count must agree with the log's last iteration.
    route_log = (logs / "5_2_route.log").read_text()
    drc = count_drc((reports / "5_route_drc.rpt").read_text())
    logged = last_router_count(route_log)
    if drc != logged:
        raise ReportError(f"DRC report lists {drc} violations, the router's log {logged}")
    result["drc_violations"] = drc

    # The final antenna check writes its own report, which must exist
    if not (reports / "drt_antennas.log").exists():
        raise ReportError(f"missing {reports / 'drt_antennas.log'}")
    result["antenna_violations"] = count_antenna(route_log)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the flow's slack and violation figures")
    parser.add_argument("reports", help="the flow's report folder")
    parser.add_argument("logs", help="the flow's log folder")
    args = parser.parse_args(argv)
    try:
        values = figures(args.reports, args.logs)
    except (OSError, ReportError) as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
