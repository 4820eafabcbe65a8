"""Known-answer tests of the model bench's arithmetic, from small recorded logs of its decks."""

import math
from pathlib import Path

import numpy as np
import pytest

from baftrip import model, model_bench
from baftrip.model_bench import BenchError
from baftrip.netlist_caps import read_divider, read_file

CASES = Path(__file__).parent / "cases" / "model"
LOGS = CASES / "bench"
FULL_UNIT = {(3e-6, 3e-6): 14e-15}


def results(name):
    return model_bench.parse_results((LOGS / name).read_text(), name)


@pytest.fixture
def runs():
    return {"preamp": results("preamp.log"), "noise": results("noise.log"), "latch": results("latch.log"),
            "clock": results("clock.log"), "preamp_mc": results("preamp_mc.log"),
            "latch_mc": [results("latch_mc21.log"), results("latch_mc22.log")]}


@pytest.fixture
def divider():
    # Ca 356 fF, Cb 771 fF and CT 1303 fF from the netlist
    return read_divider(read_file(CASES / "divider_full.sp"), FULL_UNIT)


def built(runs, divider):
    return model_bench.parameters_from_runs(runs, divider, 0.5, 27.0, 0.01 / 3)


# Parsing

def test_results_of_a_recorded_log():
    found = results("preamp.log")
    assert found == {"gain": 8.0, "out_cm": 0.68, "nbias": 0.21, "stored": 8e-4, "opened": 9e-4}


@pytest.mark.parametrize("name, words", [
    ("preamp_error.log", "no such vector"),
    ("preamp_stalled.log", "Timestep too small"),
    ("preamp_garbled.log", "'8.0x'"),
    ("preamp_nan.log", "not finite"),
    ("preamp_twice.log", "printed twice"),
])
def test_bad_logs_fail(name, words):
    with pytest.raises(BenchError, match=words):
        results(name)


def test_a_log_cut_short_lacks_its_last_results():
    found = results("preamp_truncated.log")
    with pytest.raises(BenchError, match="no value for stored, opened"):
        model_bench.need(found, ["gain", "stored", "opened"], "preamp")


def test_a_short_latch_group_fails(runs, divider):
    runs["latch_mc"][1] = results("latch_mc_short.log")
    with pytest.raises(BenchError, match="offset3"):
        built(runs, divider)


def test_inputs_set_every_parameter_and_refuse_a_nan():
    text = model_bench.inputs_text(Path("/corner/header.spice"), Path("/corner/cells.spice"),
                                   {"rail": 1.08, "ct": 1.4715e-12}, [Path("/project/netlist/bor_core.sp")])
    assert text.splitlines() == ["* Inputs of one model deck", ".include /corner/header.spice",
                                 ".include /corner/cells.spice", ".include /project/netlist/bor_core.sp",
                                 ".param rail=1.08", ".param ct=1.4715e-12"]
    with pytest.raises(BenchError, match="ct is not finite"):
        model_bench.inputs_text(Path("h"), Path("n"), {"ct": math.nan})


def test_every_model_deck_reads_its_inputs_first():
    decks = sorted(model_bench.BENCH.glob("model_*.sp"))
    assert len(decks) == 8
    for deck in decks:
        lines = deck.read_text().splitlines()
        assert lines[1] == f".include {model_bench.INPUTS}", deck.name
        assert lines[-1] == ".end", deck.name


# Mismatch header

def test_mismatch_header_switches_mos_and_resistors_and_sets_the_seed():
    changed = model_bench.mismatch_header((LOGS / "header.spice").read_text(), 23).splitlines()
    assert ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch" in changed
    assert ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt_mismatch" in changed
    assert ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ_mismatch" in changed
    assert ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ" in changed
    assert ".option seed=23 method=trap reltol=1e-4 chgtol=1e-16 cshunt=1e-15 rshunt=1e12" in changed


@pytest.mark.parametrize("name, words", [
    ("header_no_seed.spice", "no seed"),
    ("header_no_libraries.spice", "no MOS or resistor library"),
])
def test_mismatch_header_fails_without_what_it_changes(name, words):
    with pytest.raises(BenchError, match=words):
        model_bench.mismatch_header((LOGS / name).read_text(), 23)


# Conversions

def test_stored_voltage_gives_the_offset_with_the_sign_that_raises_the_trip():
    # A stored XP - XN of +0.8 mV at A = 8 is an offset of -0.9 mV, whose residue -0.1 mV lowers the trip
    assert model_bench.preamp_offset(0.8e-3, 8.0) == pytest.approx(-0.9e-3)
    assert model_bench.preamp_offset(-0.8e-3, 8.0) == pytest.approx(+0.9e-3)
    assert model.preamp_residue(model_bench.preamp_offset(0.8e-3, 8.0), 8.0) == pytest.approx(-0.1e-3)


def test_injection_is_the_opening_step_times_ct():
    assert model_bench.injection_charge(0.8e-3, 0.9e-3, 1.5e-12) == pytest.approx(0.15e-15)
    assert model_bench.injection_charge(0.9e-3, 0.8e-3, 1.5e-12) == pytest.approx(-0.15e-15)


def test_gate_load_adds_what_the_ac_rail_gain_lacks():
    # 2 Ca / G = 1600 fF against 1400 fF in the netlist
    assert model_bench.gate_load(400e-15, 1400e-15, 0.5) == pytest.approx(200e-15)
    assert model_bench.gate_load(400e-15, 1400e-15, 0.5 * 1400 / 1390) == pytest.approx(-10e-15)
    with pytest.raises(BenchError, match="above 2 Ca/CT"):
        model_bench.gate_load(400e-15, 1400e-15, 0.6)
    with pytest.raises(BenchError, match="not positive"):
        model_bench.gate_load(400e-15, 1400e-15, 0.0)


def test_clock_timing_must_lie_within_one_clock():
    assert model_bench.clock_timing({"resolve": 1e-7, "sampling": 5e-7}) == (1e-7, 5e-7)
    with pytest.raises(BenchError, match="outside one clock"):
        model_bench.clock_timing({"resolve": -1e-7, "sampling": 5e-7})


def test_trip_error_is_the_model_less_the_transistors():
    assert model_bench.trip_error_mv(1.0810, 1.0800) == pytest.approx(+1.0)
    assert model_bench.trip_error_mv(1.0800, 1.0810) == pytest.approx(-1.0)


# Parameters from the recorded runs

def test_parameters_from_recorded_runs(runs, divider):
    parameters, checks = built(runs, divider)
    ct = 2 * divider.ca / 0.5
    assert checks["gate_load"] == pytest.approx(ct - divider.ct)
    assert parameters.ct == pytest.approx(ct)
    assert parameters.gain == 8.0
    assert parameters.leakage_current == pytest.approx(2e-9)
    assert parameters.preamp_offset_mean == pytest.approx(-0.9e-3)
    assert parameters.injection_charge_mean == pytest.approx(0.1e-3 * ct)
    assert parameters.latch_offset_mean == pytest.approx(-1e-3)
    assert (parameters.sampled_noise, parameters.preamp_noise, parameters.latch_noise) == (1e-4, 1.2e-3, 5e-4)
    assert (parameters.resolve_time, parameters.sampling_lead) == (1e-7, 5e-7)
    assert parameters.temperature == pytest.approx(300.15)


def test_sigmas_from_the_recorded_samples(runs, divider):
    parameters, checks = built(runs, divider)
    # Stored voltages of +-0.8 mV, openings of +-0.1 mV, latches of +-6 mV, half of each sign
    assert parameters.preamp_offset_sigma == pytest.approx(0.9e-3 * math.sqrt(100 / 99))
    assert parameters.injection_charge_sigma == pytest.approx(0.1e-3 * parameters.ct * math.sqrt(100 / 99))
    assert parameters.latch_offset_sigma == pytest.approx(6e-3 * math.sqrt(8 / 7))
    assert checks["preamp_offset_sample_mean"] == pytest.approx(0.0, abs=1e-15)
    assert checks["latch_offset_sample_mean"] == pytest.approx(0.0, abs=1e-15)


def test_nominal_trip_by_term_from_the_recorded_runs(runs, divider):
    parameters, _ = built(runs, divider)
    terms = model_bench.trip_terms(parameters)
    # G = 0.5 and A = 8
    assert terms["ratio"] == pytest.approx(0.5 * divider.cb / divider.ca)
    assert terms["leakage"] == pytest.approx(-2e-9 * 10e3 * divider.cb / divider.ca)
    assert terms["preamp"] == pytest.approx(-0.2e-3)
    assert terms["latch"] == pytest.approx(-0.25e-3)
    assert terms["injection"] == pytest.approx(+0.2e-3)
    trip = float(model.static_trip(parameters, model.nominal_die(parameters))[0])
    assert trip == pytest.approx(sum(terms.values()), abs=1e-12)


def test_a_latch_at_the_edge_of_its_bisection_fails(runs, divider):
    runs["latch"] = dict(runs["latch"], offset=-0.03999)
    with pytest.raises(BenchError, match="edge of its bisection"):
        built(runs, divider)


def test_a_gain_below_one_fails(runs, divider):
    runs["preamp"] = dict(runs["preamp"], gain=0.9)
    with pytest.raises(BenchError, match="gain"):
        built(runs, divider)


def test_corner_figures_from_the_recorded_runs(runs, divider):
    parameters, _ = built(runs, divider)
    figures = model.corner_figures(parameters, dies_count=200)
    assert figures["trip_nominal_v"] == pytest.approx(sum(model_bench.trip_terms(parameters).values()))
    assert figures["noise_latch_mv"] == pytest.approx(5e-4 / 8 / 0.5 * 1e3)
    assert figures["noise_preamp_mv"] == pytest.approx(1.2e-3 / 8 / 0.5 * 1e3)
    assert np.isfinite(figures["release_min_v"])
