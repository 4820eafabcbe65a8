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
def test_ramp_trip_lands_within_half_a_step(tmp_path, true_trip):
    signals, time = clocked_waves(trip_ramp, 45e-6, decide=lambda rail: rail > true_trip)
    waves = measure.read_waves(write(tmp_path / "trip.dat", time, signals), ["vdd"])
    figures, why = measure.trip_ramp_figures(waves)
    assert not why
    assert figures["falling_v"] == pytest.approx(true_trip, abs=0.6e-3)


def test_ramp_trip_refuses_an_inverted_decision(tmp_path):
    signals, time = clocked_waves(trip_ramp, 45e-6, decide=lambda rail: rail < 1.08)
    waves = measure.read_waves(write(tmp_path / "trip.dat", time, signals), ["vdd"])
    figures, why = measure.trip_ramp_figures(waves)
    assert figures == {} and "five" in why


def bisection_rail(true_trip, decisions=6, low=1.048, high=1.112, then=None):
    """Rail of a bisection deck: level k is held from (k - 1) + 0.2 us, decided at the strobe k us."""
    levels = []
    level = 0.5 * (low + high)
    for _ in range(decisions):
        levels.append(level)
        if level > true_trip:
            high = level
        else:
            low = level
        level = 0.5 * (low + high)
    changes = np.array([0.2e-6 + index * 1e-6 for index in range(1, decisions)])

    def rail(time):
        index = np.searchsorted(changes, time, side="right")
        held = np.array(levels)[np.minimum(index, decisions - 1)]
        if then is None:
            return held
        return np.where(time < changes[-1] + 1e-6, held, then(time))
    return rail, levels


def bias_at_start(signals, time):
    signals["bias_ok"] = np.full_like(time, 1.0) * signals["vdd"]
    return signals


@pytest.mark.parametrize("true_trip", [1.0803, 1.0617, 1.0991])
def test_bisection_trip_is_inside_the_last_bracket(tmp_path, true_trip):
    rail, levels = bisection_rail(true_trip)
    signals, time = clocked_waves(rail, 6.5e-6, decide=lambda value: value > true_trip)
    waves = measure.read_waves(write(tmp_path / "trip.dat", time, bias_at_start(signals, time)), ["vdd"])
    figures, why = measure.trip_figures(waves)
    assert not why
    assert figures["falling_v"] == pytest.approx(true_trip, abs=0.5e-3)


def test_bisection_refuses_a_decision_with_memory():
    # A comparator that repeats its last decision near the trip gives a high below a low.
    found = [measure.Decision(1e-6, False, 1.08), measure.Decision(2e-6, True, 1.06),
             measure.Decision(3e-6, True, 1.07)]
    trip, why = measure.bisection_trip(found)
    assert trip is None and "below" in why


def test_bisection_refuses_a_trip_outside_the_range(tmp_path):
    rail, levels = bisection_rail(1.2)
    signals, time = clocked_waves(rail, 6.5e-6, decide=lambda value: value > 1.2)
    waves = measure.read_waves(write(tmp_path / "trip.dat", time, bias_at_start(signals, time)), ["vdd"])
    figures, why = measure.trip_figures(waves)
    assert figures == {} and "never changed" in why


def test_bisection_needs_a_narrow_bracket():
    found = [measure.Decision(1e-6, True, 1.09), measure.Decision(2e-6, False, 1.07)]
    assert measure.bisection_trip(found)[0] is None
    assert "wider" in measure.bisection_trip(found)[1]
    assert measure.bisection_trip(found, resolution=0.03)[0] == pytest.approx(1.08)


def test_decisions_wait_for_bias(tmp_path):
    signals, time = clocked_waves(trip_ramp, 12e-6, bias_ok_at=3.2e-6, decide=lambda rail: rail > 1.0)
    waves = measure.read_waves(write(tmp_path / "trip.dat", time, signals), ["vdd"])
    found = measure.decisions(waves)
    assert found[0].time == pytest.approx(6.1e-6, abs=20e-9)


def test_decisions_start_at_once_from_a_running_bias(tmp_path):
    signals, time = clocked_waves(trip_ramp, 5e-6, decide=lambda rail: rail > 1.0)
    waves = measure.read_waves(write(tmp_path / "trip.dat", time, bias_at_start(signals, time)), ["vdd"])
    # The first strobe at 1 us weighs the offset storage that ended at 0.5 us.
    assert measure.decisions(waves)[0].time == pytest.approx(1.1e-6, abs=20e-9)


def test_decision_rail_is_the_mean_of_both_samples(tmp_path):
    signals, time = clocked_waves(lambda t: 1.2 - t * 1e4, 8e-6, decide=lambda rail: True)
    waves = measure.read_waves(write(tmp_path / "ramp.dat", time, signals), ["vdd"])
    first = measure.decisions(waves)[0]
    # BIAS_OK is up from 0.5 us, so the third PH1 edge after it (3.1 us) reads the first decision,
    # sampled at 2.5 us and strobed at 3.0 us.
    assert first.time == pytest.approx(3.1e-6, abs=20e-9)
    assert first.rail == pytest.approx(1.2 - 2.75e-6 * 1e4, abs=1e-4)


def counter(time, signals, reset_until, lows_to_assert=2):
    """BOR of the deglitch rule at each PH1 edge: two lows assert, eight highs release."""
    waves = measure.Waves(time, signals)
    bor = np.ones_like(time)
    asserted, count = True, 0
    for decision in measure.decisions(waves):
        if decision.time < reset_until:
            continue
        low = not decision.good
        if asserted:
            count = 0 if low else count + 1
            if count == 8:
                asserted, count = False, 0
        else:
            count = count + 1 if low else 0
            if count == lows_to_assert:
                asserted, count = True, 0
        bor[time >= decision.time] = 1.0 if asserted else 0.0
    return bor * signals["vdd"]


def bor_waves(rail, bor, stop):
    time = np.arange(0, stop, STEP)
    vdd = rail(time)
    return time, {"vdd": vdd, "bor": bor(time) * vdd, "ph1": ((np.mod(time, 1e-6) > 0.1e-6) & (np.mod(time, 1e-6) < 0.5e-6)) * vdd}


def step_waves(asserted_at_start=False, low_before=False):
    """The step deck: counter released from the start, step at 1.905 us."""
    step = 1.905e-6

    def rail(time):
        return np.where(time < step, 1.2, np.maximum(0.9, 1.2 - (time - step) * 3e6))

    signals, time = clocked_waves(rail, 6e-6, decide=lambda value: value > (1.25 if low_before else 1.08))
    signals = bias_at_start(signals, time)
    bor = np.where((time > step + 2.2e-6) | (asserted_at_start & (time < 0.5e-6)), 1.0, 0.0)
    signals["bor"] = bor * signals["vdd"]
    return time, signals, {"step_start": step}


def test_step_counts_clocks(tmp_path):
    time, signals, events = step_waves()
    waves = measure.read_waves(write(tmp_path / "step.dat", time, signals), ["vdd", "bor"])
    figures, why = measure.step_figures(waves, events)
    assert figures["assert_clocks"] == pytest.approx(2.2, abs=0.01)


def test_step_refuses_bor_asserted_at_first(tmp_path):
    time, signals, events = step_waves(asserted_at_start=True)
    waves = measure.read_waves(write(tmp_path / "step.dat", time, signals), ["vdd", "bor"])
    figures, why = measure.step_figures(waves, events)
    assert figures == {} and "from the start" in why


def test_step_needs_high_decisions_before_it(tmp_path):
    time, signals, events = step_waves(low_before=True)
    waves = measure.read_waves(write(tmp_path / "step.dat", time, signals), ["vdd", "bor"])
    figures, why = measure.step_figures(waves, events)
    assert figures == {} and "high decision" in why


def test_ramp_takes_the_first_release(tmp_path):
    early, late = 14e-6, 20e-6
    time, signals = bor_waves(lambda t: np.clip(0.9 + (t - 1e-6) * 1e4, 0.9, 1.2),
                              lambda t: (t < early) | ((t > early + 2e-6) & (t < late)), 25e-6)
    waves = measure.read_waves(write(tmp_path / "ramp.dat", time, signals), ["vdd", "bor"])
    figures, why = measure.ramp_figures(waves, {"ramp_start": 1e-6})
    assert figures["release_v"] == pytest.approx(0.9 + (early - 1e-6) * 1e4, abs=1e-3)
    assert figures["release_us"] == pytest.approx(13.0, abs=0.01)


def test_ramp_needs_reset_at_start(tmp_path):
    time, signals = bor_waves(lambda t: np.clip(0.9 + (t - 1e-6) * 1e4, 0.9, 1.2), lambda t: t > 5e-6, 25e-6)
    waves = measure.read_waves(write(tmp_path / "ramp.dat", time, signals), ["vdd", "bor"])
    assert measure.ramp_figures(waves, {"ramp_start": 1e-6})[0] == {}


def fall_waves(lag):
    """The fall deck: bisection in reset, 1.20 V until release, then 15 mV/us from 14.5 us."""
    fall_start = 14.5e-6

    def after(time):
        return np.where(time < fall_start, 1.2, 1.2 - (time - fall_start) * 15e3)

    rail, levels = bisection_rail(1.08, decisions=6, then=after)
    history = []

    def decide(value):
        history.append(value > 1.08)
        if len(history) <= 6 or lag == 0:
            return history[-1]
        return history[-1 - lag] if len(history) > 6 + lag else True

    signals, time = clocked_waves(rail, 32e-6, decide=decide)
    signals = bias_at_start(signals, time)
    signals["bor"] = counter(time, signals, reset_until=6.2e-6)
    return time, signals, {"bisection_end": 6.5e-6, "fall_start": fall_start}


def test_fall_delay_from_the_static_trip(tmp_path):
    time, signals, events = fall_waves(lag=0)
    waves = measure.read_waves(write(tmp_path / "fall.dat", time, signals), ["vdd"])
    figures, why = measure.fall_figures(waves, events)
    assert not why
    assert figures["trip_v"] == pytest.approx(1.08, abs=1e-3)
    # The rail crosses 1.08 V at 22.5 us. The strobes at 23 and 24 us are low, and the second
    # is read on the PH1 edge at 24.1 us.
    crossed = 14.5e-6 + (1.2 - figures["trip_v"]) / 15e3
    assert figures["assert_delay_us"] == pytest.approx((24.1e-6 - crossed) * 1e6, abs=0.02)


def test_fall_delay_fails_a_decision_three_clocks_late(tmp_path):
    time, signals, events = fall_waves(lag=3)
    waves = measure.read_waves(write(tmp_path / "fall.dat", time, signals), ["vdd"])
    figures, why = measure.fall_figures(waves, events)
    assert figures["assert_delay_us"] > 4


def test_fall_needs_a_release_before_the_fall(tmp_path):
    time, signals, events = fall_waves(lag=0)
    signals["bor"] = np.full_like(time, 1.0) * signals["vdd"]
    waves = measure.read_waves(write(tmp_path / "fall.dat", time, signals), ["vdd"])
    figures, why = measure.fall_figures(waves, events)
    assert figures == {} and "released" in why


def test_supply_current(tmp_path):
    time = np.arange(0, 22e-6, STEP)
    current = -6e-6 + 3e-6 * np.sin(2 * np.pi * time / 1e-6)
    signals = {"vdd": np.full_like(time, 1.2), "bor": np.zeros_like(time), "isupply": current}
    waves = measure.read_waves(write(tmp_path / "supply.dat", time, signals), ["isupply"])
    figures, why = measure.supply_figures(waves, {"average_start": 1.5e-6})
    assert figures["current_ua"] == pytest.approx(6.0, rel=0.01)


def test_supply_refuses_an_asserted_window(tmp_path):
    time = np.arange(0, 22e-6, STEP)
    signals = {"vdd": np.full_like(time, 1.2), "bor": np.where(time > 10e-6, 1.2, 0.0), "isupply": np.full_like(time, -6e-6)}
    waves = measure.read_waves(write(tmp_path / "supply.dat", time, signals), ["isupply"])
    assert measure.supply_figures(waves, {"average_start": 1.5e-6})[0] == {}


FUNCTION_EVENTS = {"window": [(0.5e-6, 2e-6, 1.0), (9e-6, 19.9e-6, 0.0), (23e-6, 37.5e-6, 1.0), (38.5e-6, 41e-6, 0.0)],
                   "glitch": [(17.25e-6, 19.5e-6)]}


def function_waves(glitch_low=1.0, glitch_high=1.2, counter_rule=None):
    """The function deck's rail through the deglitch rule, with the glitch's depth as given."""
    def rail(time):
        dip = (time >= 20.2e-6) & (time < 30.2e-6)
        glitch = (time >= 17.3e-6) & (time < 17.6e-6)
        return np.where(dip, 0.9, np.where(glitch, glitch_low, glitch_high))

    signals, time = clocked_waves(rail, 41.2e-6, decide=lambda value: value > 1.08)
    signals = bias_at_start(signals, time)
    signals["bor"] = (counter_rule or counter)(time, signals, reset_until=0.5e-6)
    return time, signals


def test_function_passes_the_deglitch_rule(tmp_path):
    time, signals = function_waves(glitch_low=0.9)
    waves = measure.read_waves(write(tmp_path / "function.dat", time, signals), ["bor", "ph1"])
    figures, why = measure.function_figures(waves, FUNCTION_EVENTS)
    assert figures["errors"] == 0
    assert figures["glitch_lows"] == 1
    assert figures["checked_edges"] == 1 + 11 + 15 + 2


def test_function_counts_a_glitch_that_is_never_seen(tmp_path):
    time, signals = function_waves(glitch_low=1.2)
    waves = measure.read_waves(write(tmp_path / "function.dat", time, signals), ["bor", "ph1"])
    figures, why = measure.function_figures(waves, FUNCTION_EVENTS)
    assert figures["glitch_lows"] == 0 and figures["errors"] == 1


def test_function_counts_wrong_edges_of_a_counter_that_asserts_on_one_low(tmp_path):
    def hasty(time, signals, reset_until):
        return counter(time, signals, reset_until, lows_to_assert=1)

    time, signals = function_waves(glitch_low=0.9, counter_rule=hasty)
    waves = measure.read_waves(write(tmp_path / "function.dat", time, signals), ["bor", "ph1"])
    figures, why = measure.function_figures(waves, FUNCTION_EVENTS)
    # Asserted at 18.1 us by the glitch's single low and held for eight highs, to 26.1 us: the
    # edges at 18.1 and 19.1 us fall in the released window.
    assert figures["errors"] == 2


def test_events_are_read_from_the_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: x\nevent step_start 2.92e-06\nevent window 1e-6 2e-6 1\nevent window 3e-6 4e-6 0\n")
    events = measure.read_events(log, ["step_start", "window"])
    assert events["step_start"] == pytest.approx(2.92e-6)
    assert events["window"] == [(1e-6, 2e-6, 1.0), (3e-6, 4e-6, 0.0)]


@pytest.mark.parametrize("text, words", [
    ("event other 1e-6\n", "lacks"),
    ("event step_start 2.9u\n", "not numeric"),
])
def test_bad_events_fail(tmp_path, text, words):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(measure.WaveformError, match=words):
        measure.read_events(log, ["step_start"])


@pytest.mark.parametrize("line", [
    "build/bor_deglitch_cosim.vvp: Unable to open input file.",
    "Warning: mismatched XSPICE/co-simulator input counts: 5/0.",
])
def test_main_fails_when_the_counter_logic_did_not_load(tmp_path, capsys, line):
    time, signals, events = step_waves()
    waves = write(tmp_path / "step.dat", time, signals)
    (tmp_path / "run.log").write_text(f"event step_start {events['step_start']}\n{line}\n")
    assert measure.main(["step", str(waves)]) == 2
    assert "did not load" in capsys.readouterr().err


def test_main_fails_without_the_log(tmp_path, capsys):
    time, signals, events = step_waves()
    waves = write(tmp_path / "step.dat", time, signals)
    assert measure.main(["step", str(waves)]) == 2
    assert "run.log" in capsys.readouterr().err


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
