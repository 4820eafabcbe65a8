import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import flow_figures  # noqa: E402

CASES = Path(__file__).parent / "cases" / "flow"


# 6_finish.rpt of the flow run made by flow/run_flow.sh on commit d89fd48, copied unchanged
KNOWN = (CASES / "finish_known.rpt").read_text()


def edited(text, old, new):
    assert text.count(old) == 1
    return text.replace(old, new)


def slacks(name):
    return flow_figures.worst_slacks((CASES / name).read_text(), name)


def test_known_report():
    assert slacks("finish_known.rpt") == (989.09, 0.09)


def test_worst_hold_in_either_order():
    # worst path first here, last in the known report
    text = edited(KNOWN, "\n                                  9.95   slack (MET)\n",
                  "\n                                 -0.20   slack (VIOLATED)\n")
    assert flow_figures.worst_slacks(text) == (989.09, -0.20)


def test_worst_setup_in_either_order():
    text = "finish report_worst_slack\nworst slack max 3.5\nworst slack max -1.25\n"
    text += "finish report_checks -path_delay min\n 0.4   slack (MET)\n"
    assert flow_figures.worst_slacks(text) == (-1.25, 0.4)
    text = text.replace("3.5", "-2.0")
    assert flow_figures.worst_slacks(text)[0] == -2.0


def test_missing_report(tmp_path):
    with pytest.raises(flow_figures.ReportError):
        flow_figures.figures(tmp_path)
    assert flow_figures.main(["flow_figures.py", str(tmp_path)]) == 1


def test_garbled_report():
    text = edited(KNOWN, "worst slack max 989.09", "worst slack max 989,09")
    with pytest.raises(flow_figures.ReportError):
        flow_figures.worst_slacks(text)


def test_route_count_takes_last_iteration():
    log = "[INFO DRT-0199]   Number of violations = 6.\n[INFO DRT-0199]   Number of violations = 0.\n"
    assert flow_figures.route_violations(log) == 0
    with pytest.raises(flow_figures.ReportError):
        flow_figures.route_violations("[INFO DRT-0199]   Number of violations = six.\n")
