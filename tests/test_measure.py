"""Known-answer tests of the bench measurements."""

from pathlib import Path

import numpy as np
import pytest

from baftrip import measure

CASES = Path(__file__).parent / "cases"
STEP = 5e-9


def clocked_waves(rail, stop, bias_ok_at=0.5e-6, decide=None, holds=()):
    """Waveforms of the monitor with ideal phases. rail(t) gives the rail; decide(rail) the latch output.

    CLK is high in the first half of each microsecond and starts high, so the run starts in PH1 as
    the decks do. holds lists (stop, restart, level) for CLK held at a level in between. STROBE
    is high for 0.1 us after each CLK rise, PH1 for the rest of CLK high.
    """
    steps = np.arange(int(round(stop / STEP)) + 1)
    time = steps * STEP
    vdd = rail(time)
    clk = steps % 200 < 100
    for held, back, level in holds:
        clk[(time > held) & (time < back)] = bool(level)
    rises = np.concatenate(([False], clk[1:] & ~clk[:-1]))
    strobe = np.zeros_like(clk)
    ph1 = np.zeros_like(clk)
    dec = np.zeros_like(time)
    value, last_rise, sample = 1.0, -1.0, 0.0
    for index, when in enumerate(time):
        if rises[index]:
            last_rise = when
            weighed = 0.5 * (rail(np.array([sample]))[0] + vdd[index])
            value = 1.0 if decide(weighed) else 0.0
        strobe[index] = clk[index] and when - last_rise < 0.1e-6 - STEP / 2
        ph1[index] = clk[index] and not strobe[index]
        if index and ph1[index - 1] and not ph1[index]:
            sample = when
        dec[index] = value
    bias_ok = time > bias_ok_at
    return {"vdd": vdd, "dec": dec * vdd, "ph1": ph1 * vdd, "ph1e": ph1 * vdd, "strobe": strobe * vdd,
            "bias_ok": bias_ok * vdd, "clk": clk * vdd, "clk_ok": vdd.copy()}, time


def write(path, time, signals):
    names = list(signals)
    lines = ["time " + " ".join(names)]
    for index, when in enumerate(time):
        lines.append(" ".join(f"{value:.9e}" for value in [when] + [signals[name][index] for name in names]))
    path.write_text("\n".join(lines) + "\n")
    return path


def write_run(folder, bench, time, signals, events):
    """A run folder as signoff leaves it: the waveforms and a log with the deck's event lines."""
    lines = []
    for name, value in events.items():
        for row in ([(value,)] if isinstance(value, float) else value):
            lines.append(f"event {name} " + " ".join(f"{number:g}" for number in row))
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return write(folder / f"{bench}.dat", time, signals)


def cut(time, signals, when):
    keep = time <= when + STEP / 2
    return time[keep], {name: values[keep] for name, values in signals.items()}


def misses_mention(misses, *words):
    return any(all(word in miss for word in words) for miss in misses)


# Trip on a ramp

def trip_ramp(time):
    return np.where(time < 8e-6, 1.105, 1.105 - (time - 8e-6) * 1e3)


@pytest.mark.parametrize("true_trip", [1.0837, 1.0712])
def test_ramp_trip_lands_within_half_a_step(tmp_path, true_trip):
    signals, time = clocked_waves(trip_ramp, 45e-6, decide=lambda rail: rail > true_trip)
    waves = measure.read_waves(write(tmp_path / "trip.dat", time, signals), ["vdd"])
    figures, misses = measure.trip_ramp_figures(waves, {})
    assert not misses
    assert figures["falling_v"] == pytest.approx(true_trip, abs=0.6e-3)


def test_ramp_trip_refuses_an_inverted_decision(tmp_path):
    signals, time = clocked_waves(trip_ramp, 45e-6, decide=lambda rail: rail < 1.08)
    waves = measure.read_waves(write(tmp_path / "trip.dat", time, signals), ["vdd"])
    figures, misses = measure.trip_ramp_figures(waves, {})
    assert figures == {} and misses_mention(misses, "five")


def test_ramp_trip_needs_the_run_past_the_low_decision():
    signals, time = clocked_waves(trip_ramp, 45e-6, decide=lambda rail: rail > 1.0837)
    low = next(one for one in measure.decisions(measure.Waves(time, signals)) if not one.good)
    time, signals = cut(time, signals, low.time + 5e-9)
    figures, misses = measure.trip_ramp_figures(measure.Waves(time, signals), {})
    assert figures == {} and misses_mention(misses, "less than 10 ns after the first low decision")


# Trip by bisection

def bisection_rail(true_trip, decisions=6, low=1.048, high=1.112, then=None):
    """Rail of a bisection deck: level k is held from (k - 1) + 0.3 us, decided at the strobe k us."""
    levels = []
    level = 0.5 * (low + high)
    for _ in range(decisions):
        levels.append(level)
        if level > true_trip:
            high = level
        else:
            low = level
        level = 0.5 * (low + high)
    changes = np.array([0.3e-6 + index * 1e-6 for index in range(1, decisions)])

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


BISECTION = {"bisection_decisions": 6.0}


def trip_run(true_trip=1.0803):
    """The trip deck: six held levels, run until 0.3 us after the sixth strobe."""
    rail, levels = bisection_rail(true_trip)
    signals, time = clocked_waves(rail, 6.3e-6, decide=lambda value: value > true_trip)
    return time, bias_at_start(signals, time), dict(BISECTION)


@pytest.mark.parametrize("true_trip", [1.0803, 1.0617, 1.0991])
def test_bisection_trip_is_inside_the_last_bracket(tmp_path, true_trip):
    time, signals, events = trip_run(true_trip)
    waves = measure.read_waves(write(tmp_path / "trip.dat", time, signals), ["vdd"])
    figures, misses = measure.trip_figures(waves, events)
    assert not misses
    assert figures["falling_v"] == pytest.approx(true_trip, abs=0.5e-3)


def test_bisection_refuses_a_decision_with_memory():
    # A comparator that repeats its last decision near the trip gives a high below a low.
    found = [measure.Decision(1e-6, False, 1.08), measure.Decision(2e-6, True, 1.06),
             measure.Decision(3e-6, True, 1.07)]
    trip, why = measure.bisection_trip(found)
    assert trip is None and "below" in why


def test_bisection_refuses_a_trip_outside_the_range(tmp_path):
    rail, levels = bisection_rail(1.2)
    signals, time = clocked_waves(rail, 6.2e-6, decide=lambda value: value > 1.2)
    waves = measure.read_waves(write(tmp_path / "trip.dat", time, bias_at_start(signals, time)), ["vdd"])
    figures, misses = measure.trip_figures(waves, BISECTION)
    assert figures == {} and misses_mention(misses, "never changed")


def test_bisection_needs_a_narrow_bracket():
    found = [measure.Decision(1e-6, True, 1.09), measure.Decision(2e-6, False, 1.07)]
    assert measure.bisection_trip(found)[0] is None
    assert "wider" in measure.bisection_trip(found)[1]
    assert measure.bisection_trip(found, resolution=0.03)[0] == pytest.approx(1.08)


def test_bisection_needs_every_decision_and_a_little_more():
    time, signals, events = trip_run()
    last = measure.decisions(measure.Waves(time, signals))[-1].time
    short, short_signals = cut(time, signals, last + 5e-9)
    figures, misses = measure.trip_figures(measure.Waves(short, short_signals), events)
    assert figures == {} and misses_mention(misses, "less than 10 ns after the last decision")


def test_bisection_refuses_a_missing_clock():
    time, signals, events = trip_run()
    # No PH1 pulse in the third clock, so the third decision is never read
    signals["ph1"] = np.where((time > 3e-6) & (time < 3.6e-6), 0.0, signals["ph1"])
    figures, misses = measure.trip_figures(measure.Waves(time, signals), events)
    assert figures == {}
    assert misses_mention(misses, "the decisions at 2.09", "and 4.09", "are not one clock apart")
    assert misses_mention(misses, "holds 5 valid decisions, not the bisection's 6")


# Decisions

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


@pytest.mark.parametrize("start, stop, pauses, expected", [
    (1.5e-6, 21.5e-6, (), (20, 20)),
    (9e-6, 19.9e-6, (), (11, 11)),
    # A border 0.15 us after a CLK rise may fall either side of its PH1 edge
    (17.25e-6, 19.5e-6, (), (2, 3)),
    # CLK held from 3.5 to 15 us and from 24 to 35.5 us: the rises at 15 and 24 us still count
    (0.0, 45e-6, ((3.5e-6, 15e-6), (24e-6, 35.5e-6)), (22, 22)),
    (24e-6, 35.5e-6, ((3.5e-6, 15e-6), (24e-6, 35.5e-6)), (1, 1)),
])
def test_expected_edges(start, stop, pauses, expected):
    assert measure.expected_edges(start, stop, pauses) == expected


# Counter rule

def counter(time, signals, reset_until, lows_to_assert=2, highs_to_release=8, released=False):
    """BOR of the deglitch rule at each PH1 edge: two lows assert, eight highs release.

    CLK_OK low asserts BOR at once and clears the count, and a decision read while it is low
    does not count.
    """
    waves = measure.Waves(time, signals)
    moments = [(when, None) for when in measure.crossings(waves, "clk_ok", rising=False)]
    moments += [(one.time, one) for one in measure.decisions(waves) if one.time >= reset_until]
    asserted, count = not released, 0
    bor = np.full_like(time, 0.0 if released else 1.0)
    for when, decision in sorted(moments, key=lambda moment: moment[0]):
        if decision is None:
            asserted, count = True, 0
        elif waves.at("clk_ok", when) < 0.5 * waves.at("vdd", when):
            continue
        elif asserted:
            count = 0 if not decision.good else count + 1
            if count == highs_to_release:
                asserted, count = False, 0
        else:
            count = count + 1 if not decision.good else 0
            if count == lows_to_assert:
                asserted, count = True, 0
        bor[time >= when] = 1.0 if asserted else 0.0
    return bor * signals["vdd"]


def bor_waves(rail, bor, stop):
    """Rail and BOR with a running clock, CLK_OK high and PH1 0.1 us after each CLK rise."""
    steps = np.arange(int(round(stop / STEP)))
    time = steps * STEP
    vdd = rail(time)
    clk = steps % 200 < 100
    ph1 = (clk & (steps % 200 >= 20)) | (time < 0.1e-6)
    return time, {"vdd": vdd, "bor": bor(time) * vdd, "clk": clk * vdd, "clk_ok": vdd.copy(), "ph1": ph1 * vdd}


# Step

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
    figures, misses = measure.step_figures(waves, events)
    assert not misses
    assert figures["assert_clocks"] == pytest.approx(2.2, abs=0.01)


def test_step_refuses_bor_asserted_at_first(tmp_path):
    time, signals, events = step_waves(asserted_at_start=True)
    waves = measure.read_waves(write(tmp_path / "step.dat", time, signals), ["vdd", "bor"])
    figures, misses = measure.step_figures(waves, events)
    assert figures == {} and misses_mention(misses, "BOR is not low from the start")


def test_step_needs_high_decisions_before_it(tmp_path):
    time, signals, events = step_waves(low_before=True)
    waves = measure.read_waves(write(tmp_path / "step.dat", time, signals), ["vdd", "bor"])
    figures, misses = measure.step_figures(waves, events)
    assert figures == {} and misses_mention(misses, "high decision")


def step_reset_waves(release_at=8.1e-6, extra_low=False):
    """The comparison deck: kit-cell counter from reset, released at 8.1 us, step at 8.905 us."""
    step = 8.905e-6

    def rail(time):
        return np.where(time < step, 1.2, np.maximum(0.9, 1.2 - (time - step) * 3e6))

    signals, time = clocked_waves(rail, 13e-6, decide=lambda value: value > 1.08)
    signals = bias_at_start(signals, time)
    asserted = (time < release_at) | (time > step + 2.3e-6)
    if extra_low:
        asserted |= (time > 8.5e-6) & (time < 8.6e-6)
    signals["bor"] = asserted * signals["vdd"]
    return time, signals, {"step_start": step}


def test_step_from_reset_counts_clocks(tmp_path):
    time, signals, events = step_reset_waves()
    waves = measure.read_waves(write(tmp_path / "step_cells.dat", time, signals), ["vdd", "bor"])
    figures, misses = measure.step_reset_figures(waves, events)
    assert not misses
    assert figures["assert_clocks"] == pytest.approx(2.3, abs=0.01)


@pytest.mark.parametrize("release_at", [20e-6, 0.0])
def test_step_from_reset_needs_a_release_after_reset(tmp_path, release_at):
    time, signals, events = step_reset_waves(release_at=release_at)
    waves = measure.read_waves(write(tmp_path / "step_cells.dat", time, signals), ["vdd", "bor"])
    figures, misses = measure.step_reset_figures(waves, events)
    assert figures == {}
    assert misses_mention(misses, "released before the step") or misses_mention(misses, "start asserted")


def test_step_from_reset_refuses_bor_back_before_the_step(tmp_path):
    time, signals, events = step_reset_waves(extra_low=True)
    waves = measure.read_waves(write(tmp_path / "step_cells.dat", time, signals), ["vdd", "bor"])
    figures, misses = measure.step_reset_figures(waves, events)
    assert figures == {} and misses


def test_step_from_reset_cut_short_fails(tmp_path):
    time, signals, events = step_reset_waves()
    time, signals = cut(time, signals, 10e-6)
    waves = measure.read_waves(write(tmp_path / "step_cells.dat", time, signals), ["vdd", "bor"])
    figures, misses = measure.step_reset_figures(waves, events)
    assert figures == {} and misses_mention(misses, "never asserted")


# Ramp

def ramp_run():
    """The 10 us ramp deck: 0.90 V to 1.20 V from 0.5 us, in reset until then, run until 0.2 us
    past the release."""
    def rail(time):
        return np.clip(0.9 + (time - 0.5e-6) * 3e4, 0.9, 1.2)

    signals, time = clocked_waves(rail, 14.3e-6, decide=lambda value: value > 1.08)
    signals = bias_at_start(signals, time)
    signals["bor"] = counter(time, signals, reset_until=0.5e-6)
    return time, signals, {"ramp_start": 0.5e-6}


def test_ramp_takes_the_first_release(tmp_path):
    early, late = 14e-6, 20e-6
    time, signals = bor_waves(lambda t: np.clip(0.9 + (t - 1e-6) * 1e4, 0.9, 1.2),
                              lambda t: (t < early) | ((t > early + 2e-6) & (t < late)), 25e-6)
    waves = measure.read_waves(write(tmp_path / "ramp.dat", time, signals), ["vdd", "bor"])
    figures, misses = measure.ramp_figures(waves, {"ramp_start": 1e-6})
    assert not misses
    assert figures["release_v"] == pytest.approx(0.9 + (early - 1e-6) * 1e4, abs=1e-3)
    assert figures["release_us"] == pytest.approx(13.0, abs=0.01)


def test_ramp_releases_on_the_eighth_high_decision():
    time, signals, events = ramp_run()
    figures, misses = measure.ramp_figures(measure.Waves(time, signals), events)
    # The rail passes 1.08 V at 6.5 us. The decision read at 7.1 us weighs 1.0875 V and is the
    # first high one, so the eighth is read at 14.1 us.
    assert not misses
    assert figures["release_us"] == pytest.approx(13.6, abs=0.01)


def test_ramp_needs_reset_at_start(tmp_path):
    time, signals = bor_waves(lambda t: np.clip(0.9 + (t - 1e-6) * 1e4, 0.9, 1.2), lambda t: t > 5e-6, 25e-6)
    waves = measure.read_waves(write(tmp_path / "ramp.dat", time, signals), ["vdd", "bor"])
    figures, misses = measure.ramp_figures(waves, {"ramp_start": 1e-6})
    assert figures == {} and misses_mention(misses, "BOR is not high from the start until the ramp")


def test_ramp_needs_the_run_a_little_past_the_release():
    time, signals, events = ramp_run()
    time, signals = cut(time, signals, 14.12e-6)
    figures, misses = measure.ramp_figures(measure.Waves(time, signals), events)
    assert figures == {} and misses_mention(misses, "less than 50 ns after the release")


# Fall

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
    figures, misses = measure.fall_figures(waves, events)
    assert not misses
    assert figures["trip_v"] == pytest.approx(1.08, abs=1e-3)
    # The rail crosses 1.08 V at 22.5 us. The strobes at 23 and 24 us are low, and the second
    # is read on the PH1 edge at 24.1 us.
    crossed = 14.5e-6 + (1.2 - figures["trip_v"]) / 15e3
    assert figures["assert_delay_us"] == pytest.approx((24.1e-6 - crossed) * 1e6, abs=0.02)


def test_fall_delay_fails_a_decision_three_clocks_late(tmp_path):
    time, signals, events = fall_waves(lag=3)
    waves = measure.read_waves(write(tmp_path / "fall.dat", time, signals), ["vdd"])
    figures, misses = measure.fall_figures(waves, events)
    assert figures["assert_delay_us"] > 4


def test_fall_needs_a_release_before_the_fall(tmp_path):
    time, signals, events = fall_waves(lag=0)
    signals["bor"] = np.full_like(time, 1.0) * signals["vdd"]
    waves = measure.read_waves(write(tmp_path / "fall.dat", time, signals), ["vdd"])
    figures, misses = measure.fall_figures(waves, events)
    assert figures == {} and misses_mention(misses, "released")


def test_fall_needs_the_whole_bisection():
    time, signals, events = fall_waves(lag=0)
    time, signals = cut(time, signals, 5e-6)
    figures, misses = measure.fall_figures(measure.Waves(time, signals), events)
    assert figures == {}
    assert misses_mention(misses, "before the end of the bisection at 6.500 us")
    assert misses_mention(misses, "the bisection holds 4 valid decisions, not 6")


# Supply

def supply_waves(current=-6e-6):
    time, signals = bor_waves(lambda t: np.full_like(t, 1.2), lambda t: np.zeros_like(t), 22e-6)
    signals["isupply"] = current + 3e-6 * np.sin(2 * np.pi * time / 1e-6)
    return time, signals, {"average_start": 1.5e-6}


@pytest.mark.parametrize("current, drawn", [(-6e-6, 6.0), (4e-6, -4.0)])
def test_supply_current_keeps_its_sign(tmp_path, current, drawn):
    # ngspice gives a source's current as negative while it delivers, so -6 uA is 6 uA drawn.
    time, signals, events = supply_waves(current)
    waves = measure.read_waves(write(tmp_path / "supply.dat", time, signals), ["isupply"])
    figures, misses = measure.supply_figures(waves, events)
    assert not misses
    assert figures["current_ua"] == pytest.approx(drawn, rel=0.01)


def test_supply_mean_covers_exactly_the_window():
    # A current of -1 uA before 11.5 us and -3 uA after averages -2 uA over 1.5 to 21.5 us
    time, signals, events = supply_waves()
    signals["isupply"] = np.where(time < 11.5e-6, -1e-6, -3e-6)
    figures, misses = measure.supply_figures(measure.Waves(time, signals), events)
    assert figures["current_ua"] == pytest.approx(2.0, abs=0.002)


def test_supply_refuses_an_asserted_window(tmp_path):
    time, signals, events = supply_waves()
    signals["bor"] = np.where(time > 10e-6, 1.2, 0.0)
    waves = measure.read_waves(write(tmp_path / "supply.dat", time, signals), ["isupply"])
    figures, misses = measure.supply_figures(waves, events)
    assert figures == {} and misses_mention(misses, "BOR is not low", "10.005")


# Function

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
    figures, misses = measure.function_figures(waves, FUNCTION_EVENTS)
    assert not misses
    assert figures["errors"] == 0
    assert figures["glitch_lows"] == 1
    assert figures["checked_edges"] == 1 + 11 + 15 + 2


def test_function_counts_a_glitch_that_is_never_seen(tmp_path):
    time, signals = function_waves(glitch_low=1.2)
    waves = measure.read_waves(write(tmp_path / "function.dat", time, signals), ["bor", "ph1"])
    figures, misses = measure.function_figures(waves, FUNCTION_EVENTS)
    assert figures["glitch_lows"] == 0 and figures["errors"] == 1


def test_function_counts_wrong_edges_of_a_counter_that_asserts_on_one_low(tmp_path):
    def hasty(time, signals, reset_until):
        return counter(time, signals, reset_until, lows_to_assert=1)

    time, signals = function_waves(glitch_low=0.9, counter_rule=hasty)
    waves = measure.read_waves(write(tmp_path / "function.dat", time, signals), ["bor", "ph1"])
    figures, misses = measure.function_figures(waves, FUNCTION_EVENTS)
    # Asserted at 18.1 us by the glitch's single low and held for eight highs, to 26.1 us: the
    # edges at 18.1 and 19.1 us fall in the released window.
    assert figures["errors"] == 2


def test_function_refuses_a_window_with_a_missing_clock():
    time, signals = function_waves(glitch_low=0.9)
    signals["ph1"] = np.where((time > 30e-6) & (time < 30.6e-6), 0.0, signals["ph1"])
    figures, misses = measure.function_figures(measure.Waves(time, signals), FUNCTION_EVENTS)
    assert figures == {} and misses == ["the window (23.000 us to 37.500 us) holds 14 PH1 edges, not 15"]


# Clock loss

CLOCKLOSS_ORDERS = {
    # Stopped low after the falling edge at 3.5 us, back with a rise; stopped high, back with a fall
    "low first": ([(3.5e-6, 0), (24e-6, 1)], [15e-6, 35.5e-6]),
    "high first": ([(4e-6, 1), (24.5e-6, 0)], [15.5e-6, 36e-6]),
}


def clockloss_waves(order="low first", delays=(4e-6, 6.5e-6), highs_to_release=8, back_after=20e-9,
                    released=True):
    """The clock-loss deck: released at 1.20 V, two stops with the rail at 0.90 V in each.

    CLK_OK falls delays[i] after stop i and rises back_after the restart; None never fires.
    """
    stops, restarts = CLOCKLOSS_ORDERS[order]
    corners = [(0.0, 1.2)]
    for (held, _), back in zip(stops, restarts):
        corners += [(held + 0.5e-6, 1.2), (held + 1e-6, 0.9), (back - 1e-6, 0.9), (back - 0.5e-6, 1.2)]
    times, levels = zip(*corners)
    holds = [(held, back, level) for (held, level), back in zip(stops, restarts)]
    signals, time = clocked_waves(lambda t: np.interp(t, times, levels), 45e-6, decide=lambda value: value > 1.08,
                                  holds=holds)
    signals = bias_at_start(signals, time)
    watchdog = np.ones_like(time, dtype=bool)
    for (held, _), back, delay in zip(stops, restarts, delays):
        if delay is not None:
            watchdog[(time >= held + delay) & (time < back + back_after)] = False
    signals["clk_ok"] = watchdog * signals["vdd"]
    signals["bor"] = counter(time, signals, reset_until=0.0, highs_to_release=highs_to_release, released=released)
    events = {"stop": [(held, float(level)) for held, level in stops], "restart": [(back,) for back in restarts],
              "run_end": 45e-6}
    return time, signals, events


@pytest.mark.parametrize("order", sorted(CLOCKLOSS_ORDERS))
@pytest.mark.parametrize("delays", [(4e-6, 6.5e-6), (6.5e-6, 4e-6)])
def test_clockloss_takes_the_slower_assertion(order, delays):
    time, signals, events = clockloss_waves(order, delays)
    figures, misses = measure.clockloss_figures(measure.Waves(time, signals), events)
    assert not misses
    assert figures["assert_us"] == pytest.approx(6.5, abs=0.01)
    assert figures["release_errors"] == 0
    assert figures["release_highs_min"] == figures["release_highs_max"] == 8


@pytest.mark.parametrize("order", sorted(CLOCKLOSS_ORDERS))
def test_clockloss_counts_a_release_after_seven_highs(order):
    time, signals, events = clockloss_waves(order, highs_to_release=7)
    figures, misses = measure.clockloss_figures(measure.Waves(time, signals), events)
    assert not misses
    assert figures["release_errors"] == 2
    assert figures["release_highs_max"] == 7


def test_clockloss_counts_a_release_after_nine_highs():
    time, signals, events = clockloss_waves(highs_to_release=9)
    figures, misses = measure.clockloss_figures(measure.Waves(time, signals), events)
    assert figures["release_errors"] == 2 and figures["release_highs_min"] == 9


def test_clockloss_counts_the_whole_stop_of_a_watchdog_that_never_fires():
    time, signals, events = clockloss_waves(delays=(None, None))
    figures, misses = measure.clockloss_figures(measure.Waves(time, signals), events)
    assert not misses
    assert figures["assert_us"] == pytest.approx(11.5, abs=0.01)
    assert figures["release_errors"] == 2


def test_clockloss_refuses_a_silent_stop_shorter_than_the_limit():
    time, signals, events = clockloss_waves(delays=(None, None))
    figures, misses = measure.clockloss_figures(measure.Waves(time, signals), events, longest=12e-6)
    assert figures == {}
    for held, back in (("3.500", "15.000"), ("24.000", "35.500")):
        assert misses_mention(misses, f"CLK_OK never fell between the stop at {held} us and the restart at {back} us")
        assert misses_mention(misses, f"BOR never asserted between the stop at {held} us")


def test_clockloss_needs_clk_ok_back_within_a_clock():
    time, signals, events = clockloss_waves(back_after=1.5e-6)
    figures, misses = measure.clockloss_figures(measure.Waves(time, signals), events)
    assert figures == {} and misses_mention(misses, "CLK_OK is not high from a clock after the restart at 15.000 us")


def test_clockloss_needs_a_released_start():
    time, signals, events = clockloss_waves(released=False)
    figures, misses = measure.clockloss_figures(measure.Waves(time, signals), events)
    assert figures == {} and misses_mention(misses, "BOR is not low from the start until the first stop")


def test_clockloss_needs_stops_and_restarts_in_pairs():
    time, signals, events = clockloss_waves()
    events["restart"] = 15e-6
    figures, misses = measure.clockloss_figures(measure.Waves(time, signals), events)
    assert figures == {} and misses_mention(misses, "2 stops and 1 restarts")


# Every bench against a run cut short in time

def trip_ramp_run():
    signals, time = clocked_waves(trip_ramp, 45e-6, decide=lambda rail: rail > 1.0837)
    return time, signals, {}


def supply_run():
    return supply_waves()


def function_run():
    time, signals = function_waves(glitch_low=0.9)
    return time, signals, FUNCTION_EVENTS


# bench: (the whole run, where to cut it, what the cut run must be refused for)
RUNS = {
    "trip": (trip_run, 5.5e-6, "the run holds 5 valid decisions, not the bisection's 6"),
    "trip_ramp": (trip_ramp_run, 25e-6,
                  "no low decision after five valid high ones (22 decisions, none low, and the run ends at 25.000 us)"),
    "step": (step_waves, 3.5e-6, "BOR never asserted after the step, and the run ends at 3.500 us"),
    "step_reset": (step_reset_waves, 10e-6, "BOR never asserted after the step, and the run ends at 10.000 us"),
    "ramp": (ramp_run, 12e-6, "BOR was never released, and the run ends at 12.000 us"),
    "fall": (lambda: fall_waves(lag=0), 23e-6, "BOR never asserted on the fall, and the run ends at 23.000 us"),
    "supply": (supply_run, 15e-6, "the run ends at 15.000 us, before the end of the averaging window at 21.500 us"),
    "function": (function_run, 21e-6, "the run ends at 21.000 us, before the end of the last window at 41.000 us"),
    "clockloss": (clockloss_waves, 40e-6, "the run ends at 40.000 us, before the planned end at 45.000 us"),
}


def test_every_bench_has_a_cut_short_case():
    assert sorted(RUNS) == sorted(measure.BENCHES)


@pytest.mark.parametrize("bench", sorted(RUNS))
def test_a_whole_run_gives_figures(tmp_path, capsys, bench):
    run, _, _ = RUNS[bench]
    waves = write_run(tmp_path, bench, *run())
    assert measure.main([bench, str(waves)]) == 0
    assert " = " in capsys.readouterr().out


@pytest.mark.parametrize("bench", sorted(RUNS))
def test_a_run_cut_short_in_time_fails(tmp_path, capsys, bench):
    run, when, words = RUNS[bench]
    time, signals, events = run()
    waves = write_run(tmp_path, bench, *cut(time, signals, when), events)
    assert measure.main([bench, str(waves)]) == 1
    output = capsys.readouterr().out
    assert "no figure" in output and "=" not in output
    assert f"  - {words}" in output


def test_function_cut_before_the_dip_lists_every_miss(tmp_path, capsys):
    time, signals, events = function_run()
    waves = write_run(tmp_path, "function", *cut(time, signals, 21e-6), events)
    assert measure.main(["function", str(waves)]) == 1
    misses = [line for line in capsys.readouterr().out.splitlines() if line.startswith("  - ")]
    assert misses == ["  - the run ends at 21.000 us, before the end of the last window at 41.000 us",
                      "  - the window (23.000 us to 37.500 us) holds 0 PH1 edges, not 15",
                      "  - the window (38.500 us to 41.000 us) holds 0 PH1 edges, not 2"]


# Watchdog in the whole-circuit benches

WHOLE_CIRCUIT = ["step", "ramp", "fall", "supply", "function", "clockloss"]


@pytest.mark.parametrize("bench", WHOLE_CIRCUIT)
def test_a_watchdog_firing_late_in_the_run_fails(tmp_path, capsys, bench):
    time, signals, events = RUNS[bench][0]()
    # Low for 0.4 us from 1 us before the end
    late = time.size - 201
    signals["clk_ok"][late:late + 80] = 0.0
    waves = write_run(tmp_path, bench, time, signals, events)
    assert measure.main([bench, str(waves)]) == 1
    output = capsys.readouterr().out
    assert "CLK_OK is not high" in output and f"goes low at {time[late] * 1e6:.3f} us" in output


@pytest.mark.parametrize("bench, passes", [("function", True), ("ramp", True), ("fall", True),
                                           ("step", False), ("supply", False), ("clockloss", False)])
def test_clk_ok_low_until_the_first_clock_edge(tmp_path, capsys, bench, passes):
    # CLK's first edge falls at 0.5 us. Benches that start released must show CLK_OK high from
    # the first point, the others only from the second edge.
    time, signals, events = RUNS[bench][0]()
    signals["clk_ok"] = np.where(time < 0.52e-6, 0.0, signals["clk_ok"])
    waves = write_run(tmp_path, bench, time, signals, events)
    assert measure.main([bench, str(waves)]) == (0 if passes else 1)
    assert passes or "CLK_OK is not high from the start" in capsys.readouterr().out


@pytest.mark.parametrize("bench", ["function", "ramp"])
def test_clk_ok_low_past_the_second_clock_edge_fails(tmp_path, capsys, bench):
    time, signals, events = RUNS[bench][0]()
    signals["clk_ok"] = np.where(time < 1.2e-6, 0.0, signals["clk_ok"])
    waves = write_run(tmp_path, bench, time, signals, events)
    assert measure.main([bench, str(waves)]) == 1
    assert "from the second CLK edge" in capsys.readouterr().out


# Events and files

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


def test_main_refuses_a_run_without_the_watchdog_output(tmp_path, capsys):
    time, signals, events = step_waves()
    del signals["clk_ok"]
    waves = write_run(tmp_path, "step", time, signals, events)
    assert measure.main(["step", str(waves)]) == 2
    assert "lacks the columns clk_ok" in capsys.readouterr().err


def test_events_in_order(tmp_path):
    from baftrip import events

    time, signals = bor_waves(lambda t: np.where((t > 20e-6) & (t < 30e-6), 0.9, 1.2),
                              lambda t: (t < 11e-6) | ((t > 22e-6) & (t < 40e-6)), 50e-6)
    waves = measure.read_waves(write(tmp_path / "dip.dat", time, signals), ["vdd", "bor"])
    found = events.events(waves)
    assert [word for _, _, word in found] == ["releases", "asserts", "releases"]
    assert [round(when * 1e6) for when, _, _ in found] == [11, 22, 40]
    assert found[1][1] == pytest.approx(0.9)


def test_events_list_the_watchdog():
    from baftrip import events

    time, signals, _ = clockloss_waves()
    waves = measure.Waves(time, signals)
    assert [(round(when * 1e6, 2), word) for when, _, word in events.watchdog_events(waves)] == [
        (7.5, "falls"), (15.02, "rises"), (30.5, "falls"), (35.52, "rises")]
    del signals["clk_ok"]
    assert events.watchdog_events(measure.Waves(time, signals)) == []


def test_a_resumed_run_keeps_one_copy_of_its_last_point():
    waves = measure.read_waves(CASES / "resumed.dat", ["vdd", "bor"], min_rows=3)
    assert list(waves.time) == [0, 1e-9, 2e-9, 3e-9]
    assert list(waves["bor"]) == [1.2, 1.2, 0.0, 0.0]
