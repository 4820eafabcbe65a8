from pathlib import Path

import pytest

from baftrip import core_probe

CASES = Path(__file__).parent / "cases"


def flat_core():
    return (CASES / "flat_core.spice").read_text()


def subcircuit(text):
    return [line.split() for line in text.splitlines()]


def test_feedback_switches_move_onto_their_own_nets():
    text = core_probe.probe_netlist(flat_core(), ["outn", "outp"], core_probe.FEEDBACK_SWITCHES)
    lines = subcircuit(text)
    assert lines[0] == [".subckt", "bor_core_probe", "VDD", "VSS", "VREF", "CLK", "DEC", "BIAS_OK", "PH1", "CLK_OK",
                        "outn", "outp", "switch_outn", "switch_outp"]
    devices = {words[0]: words[1:5] for words in lines[1:-1]}
    assert devices["X2"] == ["switch_outn", "ph1eb", "xp", "VDD"]
    assert devices["X3"] == ["xn", "ph1eb", "switch_outp", "VDD"]
    assert devices["X4"] == ["xp", "ph1e", "xp", "VDD"]
    assert lines[-1] == [".ends", "bor_core_probe"]


def test_tail_units_return_through_their_own_net():
    two_units = [("sg13_lv_nmos", "nbias", {"xpre_tail", "vss"}, "vss", "tail_source", 2)]
    devices = {words[0]: words[1:5] for words in subcircuit(core_probe.probe_netlist(flat_core(), [], two_units))[1:-1]}
    assert devices["X5"] == ["tail_source", "nbias", "xpre_tail", "VSS"]
    assert devices["X6"] == ["xpre_tail", "nbias", "tail_source", "VSS"]
    assert devices["X7"] == ["nbias", "nbias", "VSS", "VSS"]


def test_a_device_count_other_than_expected_fails():
    with pytest.raises(core_probe.ProbeError, match="2 sg13_lv_nmos"):
        core_probe.probe_netlist(flat_core(), [], core_probe.PREAMP_TAIL)


def test_a_missing_net_fails():
    with pytest.raises(core_probe.ProbeError, match="no net strobe"):
        core_probe.probe_netlist(flat_core(), ["strobe"], [])


def test_a_netlist_without_the_core_fails():
    with pytest.raises(core_probe.ProbeError, match="0 subcircuits"):
        core_probe.probe_netlist("* empty\n", [], [])


def test_figures_need_one_value_each():
    log = "phase_margin_deg = 101.5\n"
    assert core_probe.figures_from(log, ["phase_margin_deg"]) == {"phase_margin_deg": 101.5}
    with pytest.raises(core_probe.ProbeError, match="0 values"):
        core_probe.figures_from("nothing\n", ["phase_margin_deg"])
    with pytest.raises(core_probe.ProbeError, match="(?i)timestep too small"):
        core_probe.figures_from("doAnalyses: TRAN:  Timestep too small\nphase_margin_deg = 1\n", ["phase_margin_deg"])


def test_a_failed_transient_fails():
    with pytest.raises(core_probe.ProbeError, match="solution failed"):
        core_probe.figures_from("Transient solution failed -\nphase_margin_deg = 1\n", ["phase_margin_deg"])
