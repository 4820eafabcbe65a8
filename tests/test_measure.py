"""Known-answer tests of the bench measurements."""

from pathlib import Path

import numpy as np
import pytest

from baftrip import measure

CASES = Path(__file__).parent / "cases"
STEP = 5e-9


def clocked_waves(rail, stop, bias_ok_at=0.5e-6, decide=None):
    """Waveforms of the core with ideal phases. rail(t) gives the rail; decide(rail) the latch output."""
    time = np.arange(0, stop, STEP)
    vdd = rail(time)
    phase = np.mod(time, 1e-6)
    strobe = phase < 0.5e-6
    ph1 = (phase > 0.1e-6) & (phase < 0.5e-6)
    ph1e = ph1.copy()
    dec = np.zeros_like(time)
    value = 1.0
    for index, when in enumerate(time):
        if index and strobe[index] and not strobe[index - 1]:
            sample = when - 0.5e-6
            weighed = 0.5 * (rail(np.array([sample]))[0] + vdd[index])
            value = 1.0 if decide(weighed) else 0.0
        dec[index] = value
    bias_ok = time > bias_ok_at
    return {"vdd": vdd, "dec": dec * vdd, "ph1": ph1 * vdd, "ph1e": ph1e * vdd, "strobe": strobe * vdd,
            "bias_ok": bias_ok * vdd}, time


def write(path, time, signals):
    names = list(signals)
    lines = ["time " + " ".join(names)]
    for index, when in enumerate(time):
        lines.append(" ".join(f"{value:.9e}" for value in [when] + [signals[name][index] for name in names]))
    path.write_text("\n".join(lines) + "\n")
    return path


def trip_ramp(time):
    return np.where(time < 8e-6, 1.105, 1.105 - (time - 8e-6) * 1e3)


@pytest.mark.parametrize("true_trip", [1.0837, 1.0712])
def test_trip_lands_within_half_a_step(tmp_path, true_trip):
    signals, time = clocked_waves(trip_ramp, 45e-6, decide=lambda rail: rail > true_trip)
    waves = measure.read_waves(write(tmp_path / "trip.dat", time, signals), ["vdd"])
    figures, why = measure.trip_figures(waves)
    assert not why
    assert figures["falling_v"] == pytest.approx(true_trip, abs=0.6e-3)


def test_trip_refuses_an_inverted_decision(tmp_path):
    signals, time = clocked_waves(trip_ramp, 45e-6, decide=lambda rail: rail < 1.08)
    waves = measure.read_waves(write(tmp_path / "trip.dat", time, signals), ["vdd"])
    figures, why = measure.trip_figures(waves)
    assert figures == {} and "five" in why


def test_decisions_wait_for_bias(tmp_path):
    signals, time = clocked_waves(trip_ramp, 12e-6, bias_ok_at=3.2e-6, decide=lambda rail: rail > 1.0)
    waves = measure.read_waves(write(tmp_path / "trip.dat", time, signals), ["vdd"])
    found = measure.decisions(waves)
    assert found[0].time == pytest.approx(6.1e-6, abs=20e-9)


def test_decision_rail_is_the_mean_of_both_samples(tmp_path):
    signals, time = clocked_waves(lambda t: 1.2 - t * 1e4, 8e-6, decide=lambda rail: True)
    waves = measure.read_waves(write(tmp_path / "ramp.dat", time, signals), ["vdd"])
    first = measure.decisions(waves)[0]
    # BIAS_OK is up from 0.5 us, so the third PH1 edge after it (3.1 us) reads the first decision,
    # sampled at 2.5 us and strobed at 3.0 us.
    assert first.time == pytest.approx(3.1e-6, abs=20e-9)
    assert first.rail == pytest.approx(1.2 - 2.75e-6 * 1e4, abs=1e-4)


def bor_waves(rail, bor, stop):
    time = np.arange(0, stop, STEP)
    vdd = rail(time)
    return time, {"vdd": vdd, "bor": bor(time) * vdd, "ph1": ((np.mod(time, 1e-6) > 0.1e-6) & (np.mod(time, 1e-6) < 0.5e-6)) * vdd}


def test_step_counts_clocks(tmp_path):
    time, signals = bor_waves(lambda t: np.where(t < 15.52e-6, 1.2, 0.9), lambda t: (t < 11e-6) | (t > 18.12e-6), 20e-6)
    waves = measure.read_waves(write(tmp_path / "step.dat", time, signals), ["vdd", "bor"])
    figures, why = measure.step_figures(waves, 15.52e-6, 15.5e-6)
    assert figures["assert_clocks"] == pytest.approx(2.6, abs=0.01)


def test_step_needs_a_release_first(tmp_path):
    time, signals = bor_waves(lambda t: np.where(t < 15.52e-6, 1.2, 0.9), lambda t: t > -1, 20e-6)
    waves = measure.read_waves(write(tmp_path / "step.dat", time, signals), ["vdd", "bor"])
    assert measure.step_figures(waves, 15.52e-6, 15.5e-6)[0] == {}


def test_ramp_takes_the_first_release(tmp_path):
    early, late = 14e-6, 20e-6
    time, signals = bor_waves(lambda t: np.clip(0.9 + (t - 3e-6) * 1e4, 0.9, 1.2),
                              lambda t: (t < early) | ((t > early + 2e-6) & (t < late)), 25e-6)
    waves = measure.read_waves(write(tmp_path / "ramp.dat", time, signals), ["vdd", "bor"])
    figures, why = measure.ramp_figures(waves, 3e-6)
    assert figures["release_v"] == pytest.approx(0.9 + (early - 3e-6) * 1e4, abs=1e-3)


def test_ramp_needs_reset_at_start(tmp_path):
    time, signals = bor_waves(lambda t: np.clip(0.9 + (t - 3e-6) * 1e4, 0.9, 1.2), lambda t: t > 5e-6, 25e-6)
    waves = measure.read_waves(write(tmp_path / "ramp.dat", time, signals), ["vdd", "bor"])
    assert measure.ramp_figures(waves, 3e-6)[0] == {}


def test_fall_delay_from_the_own_trip(tmp_path):
    def rail(t):
        return np.where(t < 15.5e-6, 1.2, 1.2 - (t - 15.5e-6) * 15e3)

    signals, time = clocked_waves(rail, 30e-6, decide=lambda value: value > 1.08)
    signals["bor"] = np.where((time < 11e-6) | (time > 26.1e-6), 1.0, 0.0) * signals["vdd"]
    waves = measure.read_waves(write(tmp_path / "fall.dat", time, signals), ["vdd"])
    figures, why = measure.fall_figures(waves, 15.5e-6, 15.5e-6)
    crossed = 15.5e-6 + (1.2 - figures["trip_v"]) / 15e3
    assert figures["trip_v"] == pytest.approx(1.08, abs=8e-3)
    assert figures["assert_delay_us"] == pytest.approx((26.1e-6 - crossed) * 1e6, abs=0.01)


def test_supply_current(tmp_path):
    time = np.arange(0, 36e-6, STEP)
    current = -6e-6 + 3e-6 * np.sin(2 * np.pi * time / 1e-6)
    signals = {"vdd": np.full_like(time, 1.2), "bor": np.zeros_like(time), "isupply": current}
    waves = measure.read_waves(write(tmp_path / "supply.dat", time, signals), ["isupply"])
    figures, why = measure.supply_figures(waves, 15e-6)
    assert figures["current_ua"] == pytest.approx(6.0, rel=0.01)


def test_supply_refuses_an_asserted_window(tmp_path):
    time = np.arange(0, 36e-6, STEP)
    signals = {"vdd": np.full_like(time, 1.2), "bor": np.where(time > 20e-6, 1.2, 0.0), "isupply": np.full_like(time, -6e-6)}
    waves = measure.read_waves(write(tmp_path / "supply.dat", time, signals), ["isupply"])
    assert measure.supply_figures(waves, 15e-6)[0] == {}


def test_function_counts_wrong_edges(tmp_path):
    time, signals = bor_waves(lambda t: np.full_like(t, 1.2), lambda t: (t < 12e-6) | ((t > 40e-6) & (t < 43e-6)), 60e-6)
    waves = measure.read_waves(write(tmp_path / "function.dat", time, signals), ["bor", "ph1"])
    figures, why = measure.function_figures(waves, measure.parse_windows("0.5u:2u:1,15u:36u:0,40u:46u:1"))
    # Asserted from 40 to 43 us, so the edges at 43.1, 44.1 and 45.1 us are wrong.
    assert figures["errors"] == 3
    assert figures["checked_edges"] == 1 + 21 + 6


def test_parse_windows():
    windows = measure.parse_windows("0.5u:2u:1,40u:46u:0")
    assert [expected for _, _, expected in windows] == [True, False]
    assert np.allclose([edge for window in windows for edge in window[:2]], [0.5e-6, 2e-6, 40e-6, 46e-6], rtol=1e-12, atol=0)


@pytest.mark.parametrize("name, words", [
    ("missing.dat", "missing"),
    ("truncated.dat", "columns"),
    ("garbled.dat", "numeric"),
    ("backwards.dat", "order"),
])
def test_bad_waveforms_fail(name, words):
    with pytest.raises(measure.WaveformError, match=words):
        measure.read_waves(CASES / name, ["vdd", "bor"], min_rows=3)


def test_missing_column_fails():
    with pytest.raises(measure.WaveformError, match="lacks"):
        measure.read_waves(CASES / "truncated.dat", ["vdd", "isupply"], min_rows=3)


def test_main_fails_on_a_bad_file(capsys):
    assert measure.main(["step", str(CASES / "garbled.dat")]) == 2
    assert "error" in capsys.readouterr().err


def test_events_in_order(tmp_path):
    from baftrip import events

    time, signals = bor_waves(lambda t: np.where((t > 20e-6) & (t < 30e-6), 0.9, 1.2),
                              lambda t: (t < 11e-6) | ((t > 22e-6) & (t < 40e-6)), 50e-6)
    waves = measure.read_waves(write(tmp_path / "dip.dat", time, signals), ["vdd", "bor"])
    found = events.events(waves)
    assert [word for _, _, word in found] == ["releases", "asserts", "releases"]
    assert [round(when * 1e6) for when, _, _ in found] == [11, 22, 40]
    assert found[1][1] == pytest.approx(0.9)


def test_a_resumed_run_keeps_one_copy_of_its_last_point():
    waves = measure.read_waves(CASES / "resumed.dat", ["vdd", "bor"], min_rows=3)
    assert list(waves.time) == [0, 1e-9, 2e-9, 3e-9]
    assert list(waves["bor"]) == [1.2, 1.2, 0.0, 0.0]
