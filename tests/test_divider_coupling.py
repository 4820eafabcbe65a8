"""Grouping, scaling and the table of the divider's coupling run, on small hand-written netlists."""

from pathlib import Path

import pytest

from baftrip import divider_coupling
from baftrip.divider_coupling import GROUPS, format_table, group_capacitors, read_capacitors, scaled_text
from baftrip.layout_shift import ShiftError
from baftrip.netlist_caps import NetlistError, read_file

CASES = Path(__file__).parent / "cases" / "divider_coupling"

# Every group of small.spice holds a sum of distinct powers of two, in fF
SMALL_TOTALS = {"own_ca": 3, "own_cb": 12, "other_ca": 48, "other_cb": 192, "vss": 256, "vdd_vref": 1536,
                "clocks": 2048, "xp_xn": 4096, "top_other": 0, "no_top": 24576}


def totals(groups):
    return {key: round(sum(capacitor.value for capacitor in members) * 1e15, 9) for key, members in groups.items()}


def small():
    return read_file(CASES / "small.spice")


# Grouping

def test_every_coupling_lands_in_its_own_group():
    groups = group_capacitors(small())
    assert list(groups) == list(GROUPS)
    assert totals(groups) == SMALL_TOTALS


def test_own_and_other_banks_follow_the_switches():
    groups = group_capacitors(small())
    assert {capacitor.name for capacitor in groups["own_ca"]} == {"Cw0", "Cw1"}
    assert {capacitor.name for capacitor in groups["other_ca"]} == {"Cw4", "Cw5"}
    assert {capacitor.name for capacitor in groups["own_cb"]} == {"Cw2", "Cw3"}
    assert {capacitor.name for capacitor in groups["other_cb"]} == {"Cw6", "Cw7"}


def test_swapped_banks_swap_the_groups():
    # BAP switched to VREF and BBP to VDD make XP's banks trade places
    text = small().replace("X1 bap PH1B VDD", "X1 bap PH1B VREF").replace("X3 bbp PH2 VREF", "X3 bbp PH2 VDD")
    found = totals(group_capacitors(text))
    assert found["own_ca"] == 4 + 2 and found["own_cb"] == 1 + 8
    assert found["other_ca"] == 16 + 128 and found["other_cb"] == 64 + 32


def test_a_coupling_to_a_stray_net_is_kept():
    found = totals(group_capacitors(read_file(CASES / "stray.spice")))
    assert found["top_other"] == 1
    assert found["xp_xn"] == 4096


def test_an_empty_group_stays_in_the_table():
    groups = group_capacitors(small())
    zeros = {(key, factor): 1.08 for key in GROUPS for factor in divider_coupling.FACTORS}
    table = format_table(groups, 1.08, zeros)
    assert "| top_other | top plate to any other net | 0 | empty | empty | empty | empty |" in table
    assert table.count("\n| ") == len(GROUPS) + 2


@pytest.mark.parametrize("name, words", [
    ("no_value.spice", "Cw3"),
    ("garbled_value.spice", "8f#"),
    ("continued.spice", "continued"),
    ("truncated.spice", "no complete subcircuit"),
])
def test_bad_netlists_fail(name, words):
    with pytest.raises(NetlistError, match=words):
        group_capacitors(read_file(CASES / name))


def test_a_missing_netlist_fails():
    with pytest.raises(NetlistError, match="missing"):
        read_file(CASES / "absent.spice")


def test_an_unparsed_capacitor_line_fails_on_its_own():
    with pytest.raises(NetlistError, match="line 2"):
        read_capacitors(["* two capacitors", "Cw0 XP bap 1f 2f"])


# Scaling and the table

def test_scaling_changes_only_its_own_group():
    text = small()
    groups = group_capacitors(text)
    copy = scaled_text(text, groups["own_cb"], 1.2)
    found = totals(group_capacitors(copy))
    assert found["own_cb"] == pytest.approx(12 * 1.2, rel=1e-6)
    assert {key: value for key, value in found.items() if key != "own_cb"} == \
        {key: value for key, value in SMALL_TOTALS.items() if key != "own_cb"}
    assert len(copy.splitlines()) == len(text.splitlines())


def test_each_column_holds_its_own_run():
    groups = group_capacitors(small())
    zeros = {(key, "minus20"): 1.08100 for key in GROUPS}
    zeros.update({(key, "plus20"): 1.07850 for key in GROUPS})
    zeros[("own_ca", "minus20")], zeros[("own_ca", "plus20")] = 1.07800, 1.08200
    table = format_table(groups, 1.08000, zeros)
    assert "| own_ca | XP-BAP, XN-BAN | 3.00 | 1.07800 | 1.08200 | -2.00 | +2.00 |" in table
    assert "| own_cb | XP-BBP, XN-BBN | 12.00 | 1.08100 | 1.07850 | +1.00 | -1.50 |" in table


def test_a_missing_run_fails_the_table():
    groups = group_capacitors(small())
    zeros = {(key, factor): 1.08 for key in GROUPS for factor in divider_coupling.FACTORS}
    del zeros[("clocks", "plus20")]
    with pytest.raises(KeyError):
        format_table(groups, 1.08, zeros)


# The whole run

def test_a_failed_simulation_fails_the_run(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    calls = []

    def fake_zero(folder, name, header, netlist):
        calls.append(name)
        if name == "vss_plus20":
            raise ShiftError("vss_plus20: ngspice exited with 1")
        return 1.08

    monkeypatch.setattr(divider_coupling, "zero", fake_zero)
    status = divider_coupling.main([str(CASES / "small.spice"), str(header), str(tmp_path / "run")])
    assert status == 2
    assert calls[-1] == "vss_plus20"
    assert not (tmp_path / "run" / "divider_coupling.md").exists()


def test_a_whole_run_writes_every_group(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    shifts = {"minus20": -0.001, "plus20": 0.002}
    monkeypatch.setattr(divider_coupling, "zero", lambda folder, name, header, netlist:
                        1.08 + (shifts[name.rsplit("_", 1)[1]] if name != "unscaled" else 0.0))
    assert divider_coupling.main([str(CASES / "small.spice"), str(header), str(tmp_path / "run")]) == 0
    table = (tmp_path / "run" / "divider_coupling.md").read_text()
    assert table in capsys.readouterr().out
    assert "| xp_xn | XP-XN | 4096.00 | 1.07900 | 1.08200 | -1.00 | +2.00 |" in table
    assert (tmp_path / "run" / "own_ca_plus20" / "bor_divider.spice").is_file()
    assert not (tmp_path / "run" / "top_other_plus20").exists()


def test_a_missing_header_fails(tmp_path):
    assert divider_coupling.main([str(CASES / "small.spice"), str(tmp_path / "absent"), str(tmp_path / "run")]) == 2
