from pathlib import Path

import pytest

from scripts.cpu_summary import main, read_report

CASES = Path(__file__).parent / "cases"


def test_known_report():
    report = read_report(CASES / "time_report.txt")
    assert report == {"user": 61.25, "system": 3.75, "wall": 21.5}


def test_hours_in_wall_clock(tmp_path):
    text = (CASES / "time_report.txt").read_text().replace("0:21.50", "1:02:03")
    (tmp_path / "long.txt").write_text(text)
    assert read_report(tmp_path / "long.txt")["wall"] == 3723.0


def test_missing_report_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        read_report(tmp_path / "none.txt")


def test_report_without_system_time_fails(tmp_path):
    text = "".join(line for line in (CASES / "time_report.txt").read_text().splitlines(True)
                   if "System time" not in line)
    (tmp_path / "cut.txt").write_text(text)
    with pytest.raises(ValueError, match="system"):
        read_report(tmp_path / "cut.txt")


def test_summary_fails_on_a_missing_run(tmp_path, capsys):
    (tmp_path / "latch.txt").write_text((CASES / "time_report.txt").read_text())
    assert main([str(tmp_path), "latch", "baftrip"]) == 1
    output = capsys.readouterr().out
    assert "1.1" in output and "baftrip" in output and "missing" in output
