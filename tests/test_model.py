"""Known-answer tests of the behavioural model and of the divider read from a netlist."""

import dataclasses
import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy import stats

from baftrip import model, model_bench
from baftrip.netlist_caps import NetlistError, input_wiring, read_divider, read_file

CASES = Path(__file__).parent / "cases" / "model"
UNIT = {(3e-6, 3e-6): 10e-15}


@pytest.fixture
def parameters():
    return model.load_parameters(CASES / "parameters.json")


def quiet(parameters, **changes):
    """A die with no mismatch and no noise, as the nominal die of a corner."""
    values = dict(preamp_offset_sigma=0.0, latch_offset_sigma=0.0, injection_charge_sigma=0.0, unit_sigma=0.0,
                  sampled_noise=0.0, preamp_noise=0.0, latch_noise=0.0)
    values.update(changes)
    return dataclasses.replace(parameters, **values)


# Offset storage, the specification's vector

def test_five_millivolts_at_gain_ten_leave_fifty_at_the_output_without_storage():
    assert model.output_offset_without_storage(5e-3, 10) == pytest.approx(50e-3, rel=1e-12)


def test_five_millivolts_at_gain_ten_leave_five_elevenths_after_storage():
    assert model.preamp_residue(5e-3, 10) == pytest.approx(5e-3 / 11, rel=1e-12)
    assert model.preamp_residue(-5e-3, 10) == pytest.approx(-5e-3 / 11, rel=1e-12)


# Each term

def test_divider_step_changes_sign_at_the_ratio():
    assert model.divider_step(25, 54, 100, 0.5, 1.08, 1.08) == pytest.approx(0.0, abs=1e-15)
    assert model.divider_step(25, 54, 100, 0.5, 1.2, 1.2) == pytest.approx(-0.06)
    assert model.divider_step(25, 54, 100, 0.5, 1.0, 1.2) == pytest.approx(-0.01)
    assert model.divider_step(25, 54, 100, 0.5, 1.0, 1.0) == pytest.approx(+0.04)


def test_rail_gain_and_ideal_trip():
    assert model.rail_gain(25, 100) == pytest.approx(0.5)
    assert model.ideal_trip(25, 54, 0.5) == pytest.approx(1.08)
    assert model.ideal_trip(26, 54, 0.5) == pytest.approx(1.0384615)


def test_latch_offset_is_divided_by_the_gain_alone():
    assert model.latch_referred(8e-3, 8) == pytest.approx(1e-3)


def test_charge_injection_is_charge_over_ct():
    assert model.charge_injection(1e-15, 1e-12) == pytest.approx(1e-3)
    assert model.charge_injection(-2e-15, 1e-12) == pytest.approx(-2e-3)


def test_bank_mismatch_falls_with_the_root_of_the_units():
    assert model.bank_mismatch(25, 0.01 / 3) == pytest.approx(0.01 / 15)
    assert model.bank_mismatch(100, 0.01) == pytest.approx(0.001)


def test_kit_unit_mismatch_is_one_percent_micron_over_the_side():
    assert model.kit_unit_mismatch(CASES / "capacitors_mismatch.lib", (3e-6, 3e-6)) == pytest.approx(0.01 / 3)
    assert model.kit_unit_mismatch(CASES / "capacitors_mismatch.lib", (4e-6, 1e-6)) == pytest.approx(0.005)


def test_kit_unit_mismatch_fails_without_its_line(tmp_path):
    empty = tmp_path / "capacitors.lib"
    empty.write_text("* no mismatch here\n")
    with pytest.raises(model.ParameterError, match="cap_carea_mm"):
        model.kit_unit_mismatch(empty, (3e-6, 3e-6))
    with pytest.raises(model.ParameterError, match="missing"):
        model.kit_unit_mismatch(tmp_path / "none.lib", (3e-6, 3e-6))


def test_kt_over_c_on_both_plates():
    assert model.kt_over_c(1e-12, 300) == pytest.approx(math.sqrt(2 * 1.380649e-23 * 300 / 1e-12))
    assert model.kt_over_c(1e-12, 300) == pytest.approx(91.0e-6, rel=2e-3)
    assert model.kt_over_c(4e-12, 300, excess=2) == pytest.approx(model.kt_over_c(1e-12, 300))


def test_noise_at_the_latch_is_divided_by_the_gain(parameters):
    assert model.latch_referred(0.8e-3, 8) == pytest.approx(0.1e-3)
    terms = model.noise_terms(dataclasses.replace(parameters, preamp_noise=0.8e-3, latch_noise=0.4e-3))
    assert terms["preamp"] == pytest.approx(0.1e-3)
    assert terms["latch"] == pytest.approx(0.05e-3)


def test_decision_noise_adds_its_three_terms_as_powers(parameters):
    # 0.3 mV held on the plates, 2.4 and 3.2 mV at the latch over A = 8: 0.3 and 0.4 mV
    noisy = dataclasses.replace(parameters, sampled_noise=0.3e-3, preamp_noise=2.4e-3, latch_noise=3.2e-3)
    assert model.noise_terms(noisy)["storage"] == pytest.approx(0.3e-3)
    assert model.decision_noise_sigma(noisy) == pytest.approx(math.sqrt(0.3e-3 ** 2 + 0.5e-3 ** 2))


def test_vref_leakage_lowers_the_reference():
    assert model.vref_leakage(30e-9, 10e3) == pytest.approx(-0.3e-3)


def test_leakage_moves_the_trip_by_the_ratio(parameters):
    base = quiet(parameters)
    leaking = quiet(parameters, leakage_current=30e-9)
    shift = model.static_trip(leaking, model.nominal_die(leaking))[0] - model.static_trip(base, model.nominal_die(base))[0]
    assert shift == pytest.approx(-0.3e-3 * 2.16, rel=1e-6)


def nominal_trip(parameters):
    return float(model.static_trip(parameters, model.nominal_die(parameters))[0])


def test_one_percent_more_cb_raises_the_trip_by_the_ratio(parameters):
    # VDD = VREF Cb/Ca, so 1% of Cb is 10.8 mV at 1.080 V, whatever the offsets of the die
    base = quiet(parameters, preamp_offset_mean=2e-3, latch_offset_mean=-4e-3, injection_charge_mean=1e-16,
                 leakage_current=20e-9)
    shift = nominal_trip(dataclasses.replace(base, cb=base.cb * 1.01)) - nominal_trip(base)
    assert shift == pytest.approx(0.01 * model.effective_vref(base) * base.cb / base.ca, rel=1e-9)
    assert shift == pytest.approx(10.8e-3, abs=0.01e-3)
    shift = nominal_trip(dataclasses.replace(base, cb=base.cb * 0.99)) - nominal_trip(base)
    assert shift == pytest.approx(-10.8e-3, abs=0.01e-3)


def test_each_mean_offset_moves_the_nominal_trip_by_its_own_path(parameters):
    # G = 2 Ca/CT = 0.8/1.3, A = 8
    gain = 0.8 / 1.3
    cases = [
        (dict(preamp_offset_mean=9e-3), 9e-3 / 9 / gain),
        (dict(preamp_offset_mean=-9e-3), -9e-3 / 9 / gain),
        (dict(latch_offset_mean=8e-3), 8e-3 / 8 / gain),
        (dict(latch_offset_mean=-8e-3), -8e-3 / 8 / gain),
        (dict(injection_charge_mean=1.3e-15), 1e-3 / gain),
        (dict(injection_charge_mean=-1.3e-15), -1e-3 / gain),
    ]
    for changes, expected in cases:
        assert nominal_trip(quiet(parameters, **changes)) - 1.080 == pytest.approx(expected, rel=1e-9), changes


def test_mean_offsets_centre_the_drawn_dies(parameters):
    shifted = quiet(parameters, latch_offset_mean=8e-3, latch_offset_sigma=8e-3)
    trips = model.static_trip(shifted, model.draw_dies(shifted, 40000, np.random.default_rng(3)))
    assert np.mean(trips) == pytest.approx(nominal_trip(shifted), abs=0.02e-3)
    assert nominal_trip(shifted) == pytest.approx(1.080 + 1e-3 * 1.3 / 0.8, rel=1e-9)


def test_decision_is_good_above_the_trip_and_bad_below(parameters):
    die = model.nominal_die(quiet(parameters))
    quiet_parameters = quiet(parameters)
    assert model.decide(quiet_parameters, die, 1.081, 1.081, 0.0)[0]
    assert not model.decide(quiet_parameters, die, 1.079, 1.079, 0.0)[0]
    # The decision weighs the mean of the rail at the sampling instant and at the strobe
    assert model.decide(quiet_parameters, die, 1.0785, 1.0825, 0.0)[0]
    assert not model.decide(quiet_parameters, die, 1.0825, 1.0765, 0.0)[0]


def test_random_offsets_reach_the_rail_through_gain_and_storage(parameters):
    only_preamp = quiet(parameters, preamp_offset_sigma=9e-3)
    only_latch = quiet(parameters, latch_offset_sigma=8e-3)
    gain = model.rail_gain(parameters.ca, parameters.ct)
    for case, expected in ((only_preamp, 9e-3 / 9 / gain), (only_latch, 8e-3 / 8 / gain)):
        trips = model.static_trip(case, model.draw_dies(case, 40000, np.random.default_rng(5)))
        assert np.std(trips) == pytest.approx(expected, rel=0.02)


# Counter and ramps

def test_counter_asserts_on_two_lows_and_releases_on_eight_highs():
    counter = model.Counter(1)
    counter.reset()
    sequence = [True] * 7 + [False] + [True] * 8 + [False, True, False, False]
    states = []
    for good in sequence:
        counter.clock(np.array([good]))
        states.append(bool(counter.bor[0]))
    expected = [True] * 15 + [False, False, False, False, True]
    assert states == expected


def test_reset_asserts_and_clears_the_count():
    counter = model.Counter(1)
    for good in [True] * 8:
        counter.clock(np.array([good]))
    assert not counter.bor[0]
    counter.clock(np.array([False]))
    counter.reset()
    assert counter.bor[0] and counter.run[0] == 0


def release_on_ramp(parameters, ca_units_on_one_side):
    die_parameters = quiet(parameters, ca=parameters.ca * ca_units_on_one_side / 25)
    released, _ = model.run_ramp(die_parameters, model.nominal_die(die_parameters),
                                 model.ramp(model.RAIL_LOW, model.RAIL_HIGH), np.random.default_rng(1),
                                 model.ramp_clocks())
    return float(released[0]), float(model.static_trip(die_parameters, model.nominal_die(die_parameters))[0])


def test_ramp_releases_above_the_limit_for_a_good_die_and_below_for_27_units(parameters):
    misses = []
    good_release, good_trip = release_on_ramp(parameters, 25)
    low_release, low_trip = release_on_ramp(parameters, 26)
    if abs(good_trip - 1.080) > 1e-6:
        misses.append(f"good die trips at {good_trip:.6f} V, not 1.080 V")
    if abs(low_trip - 1.0385) > 0.5e-3:
        misses.append(f"die with 27 CaP units trips at {low_trip:.6f} V, not 1.039 V")
    if not good_release > 1.05:
        misses.append(f"good die released at {good_release:.4f} V")
    if not low_release < 1.05:
        misses.append(f"die with 27 CaP units released at {low_release:.4f} V")
    # Eight highs on 0.3 mV a clock, counted td after the strobe
    for release, trip in ((good_release, good_trip), (low_release, low_trip)):
        if not trip < release < trip + 3.5e-3:
            misses.append(f"release {release:.4f} V is not within 3.5 mV above the trip {trip:.4f} V")
    assert not misses, "\n".join(misses)


def test_falling_ramp_releases_first_and_asserts_after_two_lows(parameters):
    die_parameters = quiet(parameters)
    released, asserted = model.run_ramp(die_parameters, model.nominal_die(die_parameters),
                                        model.ramp(model.RAIL_HIGH, model.RAIL_LOW), np.random.default_rng(1),
                                        model.ramp_clocks())
    assert released[0] > 1.19
    assert 1.080 - 1.0e-3 < asserted[0] < 1.080


def test_traces_of_one_ramp(parameters):
    trace = model.rising_ramp_traces(quiet(parameters))
    assert len(trace["time"]) == model.ramp_clocks()
    assert trace["bor"][0] and not trace["bor"][-1]
    release = int(np.argmin(trace["bor"]))
    assert all(trace["decision"][release - 7:release + 1])
    assert not trace["decision"][release - 8]
    assert trace["rail"][release] > 1.080


def test_corner_figures_of_a_small_run(parameters):
    figures = model.corner_figures(parameters, dies_count=400)
    assert figures["trip_nominal_v"] == pytest.approx(1.080)
    assert 1.075 < figures["trip_mean_v"] < 1.085
    assert figures["release_min_v"] > 1.05
    assert 0.9 < figures["yield"] <= 1.0


# Parameters that must be refused

@pytest.mark.parametrize("case, words", [
    ("gain_nan.json", "gain is not finite"),
    ("negative_ct.json", "ct must be positive"),
    ("missing_latch_offset.json", "missing latch_offset_mean, latch_offset_sigma"),
    ("garbled_ca.json", "ca is not a number"),
    ("truncated.json", "not JSON"),
    ("none.json", "missing"),
])
def test_bad_parameters_fail_with_a_clear_error(case, words):
    with pytest.raises(model.ParameterError, match=words):
        model.load_parameters(CASES / case)


def test_a_negative_sigma_fails(parameters):
    with pytest.raises(model.ParameterError, match="latch_offset_sigma must not be negative"):
        model.check_parameters(dataclasses.replace(parameters, latch_offset_sigma=-1e-3))


def test_figures_refuse_bad_parameters(parameters):
    with pytest.raises(model.ParameterError, match="gain"):
        model.corner_figures(dataclasses.replace(parameters, gain=float("nan")), dies_count=10)


# Divider read from a netlist

def test_divider_capacitances_from_a_small_netlist():
    text = read_file(CASES / "divider_small.sp")
    divider = read_divider(text, UNIT, input_wiring(text))
    assert divider.ca == pytest.approx(21e-15)
    assert divider.cb == pytest.approx(43e-15)
    assert divider.ct == pytest.approx(90e-15)
    assert (divider.ca_units, divider.cb_units) == (4, 8)
    assert divider.ca_unit_part == pytest.approx(20e-15)
    assert divider.sides["p"]["bottom_a"] == "bap" and divider.sides["n"]["bottom_b"] == "bbn"


@pytest.mark.parametrize("case, words", [
    ("divider_negative.sp", "not physical"),
    ("divider_garbled.sp", "not a number"),
    ("divider_no_ca_on_xn.sp", "no Ca or Cb bank"),
    ("none.sp", "missing"),
])
def test_bad_divider_netlists_fail(case, words):
    with pytest.raises(NetlistError, match=words):
        text = read_file(CASES / case)
        read_divider(text, UNIT, input_wiring(text))


def test_a_unit_without_its_capacitance_fails():
    with pytest.raises(NetlistError, match="no unit capacitance"):
        read_divider(read_file(CASES / "divider_small.sp"), {(2e-6, 2e-6): 5e-15})


# Top-plate couplings through the nominal trip

FULL_UNIT = {(3e-6, 3e-6): 14e-15}


def divider_trip(parameters, text):
    divider = read_divider(text, FULL_UNIT)
    die = quiet(parameters, ca=divider.ca, cb=divider.cb, ct=divider.ct, ca_unit_part=divider.ca_unit_part,
                cb_unit_part=divider.cb_unit_part)
    return nominal_trip(die), divider


def with_coupling(text, first, second):
    return text.replace(".ends bor_divider", f"Cextra {first} {second} 1f\n.ends bor_divider")


@pytest.mark.parametrize("first, second, bank, change", [
    ("XP", "bap", "ca", +0.5e-15),
    ("XN", "ban", "ca", +0.5e-15),
    ("XP", "ban", "ca", -0.5e-15),
    ("XP", "bbp", "cb", +0.5e-15),
    ("XN", "bbp", "cb", -0.5e-15),
    ("XP", "PH1", "ca", +0.5e-15),
    ("XP", "PH2", "ca", -0.5e-15),
    ("XN", "PH2", "ca", +0.5e-15),
    ("XN", "PH2B", "ca", -0.5e-15),
])
def test_one_femtofarad_on_a_top_plate_moves_the_trip_as_the_divider_equation_says(parameters, first, second, bank,
                                                                                    change):
    text = read_file(CASES / "divider_full.sp")
    base_trip, base = divider_trip(parameters, text)
    trip, coupled = divider_trip(parameters, with_coupling(text, first, second))
    ca = base.ca + (change if bank == "ca" else 0.0)
    cb = base.cb + (change if bank == "cb" else 0.0)
    assert (coupled.ca, coupled.cb) == pytest.approx((ca, cb), rel=1e-12)
    assert trip - base_trip == pytest.approx(0.5 * (cb / ca - base.cb / base.ca), rel=1e-6)


def test_one_femtofarad_from_xp_to_bap_costs_about_one_and_a_half_millivolts(parameters):
    text = read_file(CASES / "divider_full.sp")
    base_trip, _ = divider_trip(parameters, text)
    trip, _ = divider_trip(parameters, with_coupling(text, "XP", "bap"))
    assert trip - base_trip == pytest.approx(-1.52e-3, abs=0.03e-3)


# Yield bound and parts per million

def test_yield_bound_of_ten_thousand_good_dies():
    assert model.yield_lower_bound(10_000, 10_000) == pytest.approx(0.05 ** (1 / 10_000), rel=1e-12)
    assert model.yield_lower_bound(10_000, 10_000) == pytest.approx(0.999700, abs=1e-6)


def test_yield_bound_leaves_five_percent_in_the_binomial_tail():
    bound = model.yield_lower_bound(9_990, 10_000)
    assert stats.binom.sf(9_989, 10_000, bound) == pytest.approx(0.05, rel=1e-6)
    assert 0.998 < bound < 0.999


def test_yield_bound_refuses_counts_in_the_wrong_order():
    with pytest.raises(model.ParameterError):
        model.yield_lower_bound(10_000, 9_990)
    assert model.yield_lower_bound(0, 10) == 0.0


def test_parts_per_million_outside_the_window():
    # Centred at 1.080 V with 10 mV sigma, each edge is 2 sigma away
    assert model.ppm_outside(1.080, 10e-3) == pytest.approx(2 * stats.norm.sf(2) * 1e6, rel=1e-6)
    assert model.ppm_outside(1.080, 10e-3) == pytest.approx(45_500, rel=1e-3)
    # 2 sigma from the upper edge and 6 sigma from the lower edge, and the mirror case
    assert model.ppm_outside(1.090, 5e-3) == pytest.approx(22_750.1, rel=1e-4)
    assert model.ppm_outside(1.070, 5e-3) == pytest.approx(22_750.1, rel=1e-4)
    with pytest.raises(model.ParameterError):
        model.ppm_outside(1.080, 0.0)


# The same divider inside the core's flat extraction, where XP, XN and most clock lines are
# inner nets and the watchdog's timers are MIMs of another size

CORE_UNITS = {(3e-6, 3e-6): 14e-15, (28.6e-6, 28.6e-6): 1.23e-12}


def flat_core_text():
    text = read_file(CASES / "divider_full.sp")
    text = text.replace(".subckt bor_divider VDD VSS VREF PH1 PH1B PH2 PH2B XP XN",
                        ".subckt bor_core VDD VSS VREF CLK DEC BIAS_OK PH1 CLK_OK")
    for net in ("bap", "bbp", "ban", "bbn"):
        text = re.sub(rf"\b{net}\b", f"xdiv_{net}", text)
    text = re.sub(r"\bXP\b", "xp", re.sub(r"\bXN\b", "xn", text))
    return text.replace(".ends bor_divider", "X900 xwatch_timer_high VSS cap_cmim l=28.6u w=28.6u\n.ends bor_core")


def core_trip(parameters, text):
    divider = read_divider(text, CORE_UNITS, name="bor_core")
    die = quiet(parameters, ca=divider.ca, cb=divider.cb, ct=divider.ct, ca_unit_part=divider.ca_unit_part,
                cb_unit_part=divider.cb_unit_part)
    return nominal_trip(die), divider


def test_the_flat_core_gives_the_divider_s_own_banks(parameters):
    _, alone = divider_trip(parameters, read_file(CASES / "divider_full.sp"))
    _, inside = core_trip(parameters, flat_core_text())
    assert (inside.ca, inside.cb, inside.ct) == pytest.approx((alone.ca, alone.cb, alone.ct), rel=1e-12)
    assert (inside.ca_units, inside.cb_units) == (50, 108)
    assert model_bench.drawn_core(flat_core_text())
    assert not model_bench.drawn_core(read_file(CASES / "divider_full.sp"))


def test_one_femtofarad_from_xp_to_bap_in_the_flat_core_costs_about_one_and_a_half_millivolts(parameters):
    text = flat_core_text()
    base_trip, _ = core_trip(parameters, text)
    trip, _ = core_trip(parameters, text.replace(".ends bor_core", "Cextra xp xdiv_bap 1f\n.ends bor_core"))
    assert trip - base_trip == pytest.approx(-1.52e-3, abs=0.03e-3)
