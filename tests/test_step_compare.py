from pathlib import Path

import pytest

from scripts.step_compare import read_pairs

CASES = Path(__file__).parent / "cases" / "step_compare"


def test_pairs_by_sample():
    pairs = read_pairs(CASES / "values.csv")
    assert pairs == {"ss_cold sample 1": (2.28533, 2.28578), "ss_cold sample 2": (2.28932, 2.28982)}


def test_a_sample_with_one_figure_fails(tmp_path):
    text = (CASES / "values.csv").read_text().replace("step_assert_cells,ss_cold sample 2", "other,ss_cold sample 2")
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(ValueError, match="sample 2"):
        read_pairs(tmp_path / "values.csv")


def test_no_step_figure_fails(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(ValueError, match="no step figure"):
        read_pairs(tmp_path / "values.csv")
