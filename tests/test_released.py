"""Known-answer tests of the counter's released initial state."""

from pathlib import Path

import pytest

from baftrip import released

CASES = Path(__file__).parent / "cases"


def test_an_inverted_bor_flop_stores_one():
    levels = released.released_levels((CASES / "counter_inverted_bor.sp").read_text())
    assert levels == {"X0": 0, "X1": 0, "X2": 1, "X16": 0}


def test_a_direct_bor_flop_stores_zero():
    text = (CASES / "counter_inverted_bor.sp").read_text().replace("X2 3 clk", "X2 bor clk")
    text = text.replace("X14 bor 3 VDD VSS sg13g2_inv_1\n", "")
    assert released.released_levels(text)["X2"] == 0


def test_a_stray_flop_is_refused():
    with pytest.raises(released.NetlistError, match="X2"):
        released.released_levels((CASES / "counter_stray_flop.sp").read_text())


def test_a_netlist_without_flops_is_refused():
    with pytest.raises(released.NetlistError, match="no sg13g2_dfrbpq_1"):
        released.released_levels("X0 bor a VDD VSS sg13g2_inv_1\n")


def test_each_master_holds_the_inverse_level():
    lines = released.initial_conditions({"X2": 1, "X0": 0}, "xdut.xcount").splitlines()
    assert lines[1:] == [".ic v(xdut.xcount.x0.net6)={vstart}", ".ic v(xdut.xcount.x2.net6)=0"]


def test_main_fails_on_a_missing_netlist(tmp_path, capsys):
    assert released.main([str(tmp_path / "none.sp"), str(tmp_path / "out.ic")]) == 2
    assert "error" in capsys.readouterr().err
