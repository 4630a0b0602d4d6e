# ==============================================================================
# nectile/flow_report.py  Figures of the controller's flow from its reports
# ==============================================================================
import argparse
import pathlib
import re
import sys

CORNERS = ("slow", "fast")
SLACK = re.compile(r"^(setup|hold)_slack_([a-z]+) = (-?[0-9]+\.[0-9]+)$")
DRC_MARKER = re.compile(r"^\s*violation type:", re.IGNORECASE)
ANTENNA_TOTAL = re.compile(r"^\s*(?:\[INFO ANT-[0-9]+\]\s*)?Found (\d+) net violations\.\s*$")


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


def count_drc(text):
    """Violations in the detailed router's DRC report (empty when clean)."""
    return sum(1 for line in text.splitlines() if DRC_MARKER.match(line))


def count_antenna(text):
    """Net violations from the antenna checker's report."""
    totals = [int(match.group(1)) for match in map(ANTENNA_TOTAL.match, text.splitlines()) if match]
    if len(totals) != 1:
        raise ReportError(f"expected one 'Found N net violations.' line, found {len(totals)}")
    return totals[0]


def figures(reports):
    reports = pathlib.Path(reports)
    slack = read_slack((reports / "corner_slack.rpt").read_text())
    drc = reports / "5_route_drc.rpt"
    result = {f"{kind}_slack_{corner}_ns": value for (kind, corner), value in sorted(slack.items())}
    result["drc_violations"] = count_drc(drc.read_text()) if drc.exists() else None
    if result["drc_violations"] is None:
        raise ReportError(f"missing {drc}")
    result["antenna_violations"] = count_antenna((reports / "drt_antennas.log").read_text())
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the flow's slack and violation figures")
    parser.add_argument("reports", help="the flow's report folder")
    args = parser.parse_args(argv)
    try:
        values = figures(args.reports)
    except (OSError, ReportError) as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
