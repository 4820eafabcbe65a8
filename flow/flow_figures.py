"""Figures of the deglitch counter's flow run, read from the flow's own reports.

signoff names them under the bench (flow.violations and so on), so they are printed bare.
"""

import re
import sys
from pathlib import Path

STAGE = "ihp-sg13g2/bor_deglitch/base"

SETUP = re.compile(r"^worst slack max (-?\d+(?:\.\d+)?)$")
PATH_SLACK = re.compile(r"^(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)$")
SECTION = re.compile(r"^finish (.+)$")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?$")


class ReportError(Exception):
    pass


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def worst_slacks(text, source="report"):
    """Worst setup and hold slack (ns) in the finish report.

    With CORNERS set, report_worst_slack and report_checks already take the worst over
    the corners. The report prints no worst hold line, so hold comes from the paths of
    report_checks -path_delay min. A slack line that does not parse is an error.
    """
    section = None
    setup = []
    hold = []
    for line in text.splitlines():
        line = line.strip()
        heading = SECTION.match(line)
        if heading:
            section = heading.group(1)
            continue
        if line.startswith("worst slack"):
            match = SETUP.match(line)
            if not match:
                raise ReportError(f"{source}: unparsed line {line!r}")
            setup.append(float(match.group(1)))
        elif "slack (" in line and section == "report_checks -path_delay min":
            match = PATH_SLACK.match(line)
            if not match:
                raise ReportError(f"{source}: unparsed line {line!r}")
            hold.append(float(match.group(1)))
    if not setup:
        raise ReportError(f"{source}: no 'worst slack max' line")
    if not hold:
        raise ReportError(f"{source}: no hold path under report_checks -path_delay min")
    return min(setup), min(hold)


def route_violations(text, source="log"):
    """Violations left after the detailed router's last iteration."""
    counts = []
    for line in text.splitlines():
        if "Number of violations" not in line:
            continue
        match = ROUTE_COUNT.search(line.strip())
        if not match:
            raise ReportError(f"{source}: unparsed line {line.strip()!r}")
        counts.append(int(match.group(1)))
    if not counts:
        raise ReportError(f"{source}: no violation count from the detailed router")
    return counts[-1]


def drc_markers(text):
    """Markers in the detailed router's DRC report (empty when clean)."""
    return sum(1 for line in text.splitlines() if line.startswith("violation type:"))


def figures(work):
    work = Path(work)
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE

    finish = reports / "6_finish.rpt"
    setup, hold = worst_slacks(read_report(finish), finish)

    route_log = logs / "5_2_route.log"
    routed = route_violations(read_report(route_log), route_log)

    drc_report = reports / "5_route_drc.rpt"
    markers = drc_markers(read_report(drc_report))

    return {
        "violations": max(routed, markers),
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
    }


def main(argv):
    if len(argv) != 2:
        print("usage: flow_figures.py WORK_DIR", file=sys.stderr)
        return 2
    try:
        values = figures(argv[1])
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
