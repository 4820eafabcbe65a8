"""Known-answer tests of the clock watchdog measurement."""

import numpy as np
import pytest

from baftrip import clockwatch
from baftrip.measure import WaveformError, read_events, read_waves

RAIL = 1.2
STEP = 2e-9
HALF = 0.5e-6
END = 39.5e-6

# Last full edge of each stop, the level held and the first edge after it
STOPS = [(3.0e-6, 1.0, 12.0e-6), (15.0e-6, 0.0, 24.0e-6), (27.0e-6, 0.5, 36.5e-6)]


def toggles(start, stop, level):
    """Edges every half period from start to stop, the first one to level."""
    edges = []
    when = start
    while when <= stop + 1e-12:
        edges.append((when, level))
        level = 1.0 - level
        when += HALF
    return edges


def clock_edges():
    """The scenario above: start high, stop high, stop low, fall from high to half the rail."""
    edges = toggles(HALF, 3.0e-6, 0.0)
    edges += toggles(12.0e-6, 15.0e-6, 0.0)
    edges += toggles(24.0e-6, 27.0e-6, 1.0)
    edges.append((27.5e-6, 0.5))
    edges += toggles(36.5e-6, 39.0e-6, 0.0)
    return edges


def ramps(start_level, edges, width):
    """Breakpoints of a signal that starts at start_level and moves linearly, centred on each edge."""
    points = [(0.0, start_level)]
    level = start_level
    for when, new in edges:
        points += [(when - width / 2, level), (when + width / 2, new)]
        level = new
    points.append((1.0, level))
    times, values = zip(*points)
    return np.array(times), np.array(values)


def scenario(timeouts=(3e-6, 7e-6, 5e-6), recoveries=(10e-9, 25e-9, 15e-9), glitches=(), starts_low=False,
             peak=0.08, current=None, stop_at=None):
    """Waveform columns of one run. A timeout or recovery of None leaves that edge out."""
    time = np.arange(0, (stop_at or END) + STEP / 2, STEP)
    clk = np.interp(time, *ramps(1.0, clock_edges(), 1e-9))

    ok_edges = []
    if starts_low:
        ok_edges.append((0.1e-6, 1.0))
    for (edge, _, restart), timeout, recovery in zip(STOPS, timeouts, recoveries):
        if timeout is not None:
            ok_edges.append((edge + timeout, 0.0))
        if timeout is not None and recovery is not None:
            ok_edges.append((restart + recovery, 1.0))
    for when in glitches:
        ok_edges += [(when, 0.0), (when + 0.1e-6, 1.0)]
    clk_ok = np.interp(time, *ramps(0.0 if starts_low else 1.0, sorted(ok_edges), 10e-9))

    # Timers ramp to peak in each half period while CLK runs and climb to the rail through each stop.
    timer = peak * np.mod(time, HALF) / HALF
    for edge, _, restart in STOPS:
        inside = (time > edge) & (time < restart + 5e-9)
        timer[inside] = np.minimum(1.0, peak + (time[inside] - edge) / 8e-6)
    if current is None:
        current = lambda when: np.full_like(when, -0.3e-6)
    return time, {"vdd": np.full_like(time, RAIL), "clk": clk * RAIL, "clk_ok": clk_ok * RAIL,
                  "timer_high": timer * RAIL, "timer_low": 0.5 * timer * RAIL, "isupply": current(time)}


EVENT_LINES = ["event stop 3e-6 1", "event restart 12e-6", "event stop 15e-6 0", "event restart 24e-6",
               "event stop 27e-6 0.5", "event restart 36.5e-6", f"event end {END}"]


def write_run(folder, time, signals, events=EVENT_LINES):
    names = list(signals)
    table = np.column_stack([time] + [signals[name] for name in names])
    waves = folder / "clockwatch.dat"
    np.savetxt(waves, table, fmt="%.9e", header="time " + " ".join(names), comments="")
    (folder / "run.log").write_text("\n".join(["Circuit: clock watchdog"] + list(events)) + "\n")
    return waves


def measure(tmp_path, **options):
    waves = write_run(tmp_path, *scenario(**options))
    return clockwatch.figures(read_waves(waves, clockwatch.SIGNALS),
                              read_events(tmp_path / "run.log", clockwatch.EVENTS))


def test_known_timeouts_and_recovery(tmp_path):
    found, misses = measure(tmp_path)
    assert misses == []
    assert found["timeout_high_us"] == pytest.approx(3.0, abs=1e-3)
    assert found["timeout_low_us"] == pytest.approx(7.0, abs=1e-3)
    assert found["timeout_mid_us"] == pytest.approx(5.0, abs=1e-3)
    assert found["timeout_min_us"] == pytest.approx(3.0, abs=1e-3)
    assert found["timeout_max_us"] == pytest.approx(7.0, abs=1e-3)
    assert found["recovery_max_ns"] == pytest.approx(25.0, abs=0.1)
    assert found["false_fires"] == 0


@pytest.mark.parametrize("timeouts", [(3e-6, 7e-6, 5e-6), (7e-6, 3e-6, 5e-6), (5e-6, 7e-6, 3e-6)])
@pytest.mark.parametrize("recoveries", [(25e-9, 10e-9, 15e-9), (10e-9, 15e-9, 25e-9)])
def test_worst_of_each_is_found_in_any_order(tmp_path, timeouts, recoveries):
    found, misses = measure(tmp_path, timeouts=timeouts, recoveries=recoveries)
    assert misses == []
    assert found["timeout_min_us"] == pytest.approx(3.0, abs=1e-3)
    assert found["timeout_max_us"] == pytest.approx(7.0, abs=1e-3)
    assert found["recovery_max_ns"] == pytest.approx(25.0, abs=0.1)


@pytest.mark.parametrize("glitches", [(1.7e-6,), (13.3e-6,), (1.7e-6, 37.2e-6)])
def test_false_fires_while_the_clock_runs(tmp_path, glitches):
    found, misses = measure(tmp_path, glitches=glitches)
    assert misses == []
    assert found["false_fires"] == len(glitches)


def test_clk_ok_starting_low_is_a_false_fire(tmp_path):
    found, misses = measure(tmp_path, starts_low=True)
    assert misses == []
    assert found["false_fires"] == 1


def test_current_over_whole_periods(tmp_path):
    # 0.2 uA while CLK is high and 0.4 uA while it is low, so only whole periods give 0.3 uA.
    def current(time):
        return np.where(np.mod(time, 1e-6) < HALF, -0.2e-6, -0.4e-6)

    found, misses = measure(tmp_path, current=current)
    assert misses == []
    assert found["current_ua"] == pytest.approx(0.3, abs=2e-3)


def test_timer_peak_while_running(tmp_path):
    found, misses = measure(tmp_path, peak=0.12)
    assert misses == []
    assert found["running_timer_peak"] == pytest.approx(0.12, abs=1e-3)


def test_a_watchdog_that_never_fires_in_a_short_stop_gives_no_figure(tmp_path):
    found, misses = measure(tmp_path, timeouts=(3e-6, None, 5e-6))
    assert found == {}
    assert any("never falls while CLK is held low" in miss and "too short" in miss for miss in misses)


def test_a_watchdog_that_never_fires_counts_the_whole_stop(tmp_path):
    waves = write_run(tmp_path, *scenario(timeouts=(3e-6, None, 5e-6)))
    found, misses = clockwatch.figures(read_waves(waves, clockwatch.SIGNALS),
                                       read_events(tmp_path / "run.log", clockwatch.EVENTS), longest=8e-6)
    assert not misses
    assert found["timeout_low_us"] == pytest.approx(9.0, abs=1e-3)
    assert found["timeout_max_us"] == pytest.approx(9.0, abs=1e-3)
    assert found["unfired_stops"] == 1
    assert found["recovery_max_ns"] == pytest.approx(15.0, abs=0.1)


def test_a_watchdog_that_never_fires_at_all_has_no_recovery(tmp_path):
    waves = write_run(tmp_path, *scenario(timeouts=(None, None, None)))
    found, misses = clockwatch.figures(read_waves(waves, clockwatch.SIGNALS),
                                       read_events(tmp_path / "run.log", clockwatch.EVENTS), longest=8e-6)
    assert not misses
    assert found["timeout_min_us"] == pytest.approx(9.0, abs=1e-3)
    assert found["unfired_stops"] == 3 and "recovery_max_ns" not in found


def test_a_watchdog_that_never_recovers_gives_no_figure(tmp_path):
    found, misses = measure(tmp_path, recoveries=(10e-9, 15e-9, None))
    assert found == {}
    assert any("never rises after the restart at 36.5000 us" in miss for miss in misses)


def test_inverted_clk_ok_gives_no_figure(tmp_path):
    time, signals = scenario()
    signals["clk_ok"] = RAIL - signals["clk_ok"]
    found, misses = clockwatch.figures(read_waves(write_run(tmp_path, time, signals), clockwatch.SIGNALS),
                                       read_events(tmp_path / "run.log", clockwatch.EVENTS))
    assert found == {} and misses


def test_a_run_cut_short_gives_no_figure(tmp_path):
    found, misses = measure(tmp_path, stop_at=30e-6)
    assert found == {}
    assert misses == ["the run stops at 30.000 us, short of its end at 39.500 us"]


def test_events_that_miss_the_stimulus_are_listed(tmp_path):
    events = [line.replace("stop 15e-6 0", "stop 15.2e-6 0").replace("stop 27e-6 0.5", "stop 27e-6 0")
              for line in EVENT_LINES]
    write_run(tmp_path, *scenario(), events=events)
    found, misses = clockwatch.figures(read_waves(tmp_path / "clockwatch.dat", clockwatch.SIGNALS),
                                       read_events(tmp_path / "run.log", clockwatch.EVENTS))
    assert found == {}
    assert "no CLK edge at the low stop, 15.2000 us" in misses
    assert "CLK is not held low before its restart at 36.5000 us" in misses


def test_main_prints_figures(tmp_path, capsys):
    waves = write_run(tmp_path, *scenario())
    assert clockwatch.main([str(waves)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["timeout_max_us"]) == pytest.approx(7.0, abs=1e-3)
    assert float(printed["recovery_max_ns"]) == pytest.approx(25.0, abs=0.1)
    assert printed["false_fires"] == "0"


def test_main_lists_misses_and_prints_no_figure(tmp_path, capsys):
    waves = write_run(tmp_path, *scenario(timeouts=(None, 7e-6, 5e-6)))
    assert clockwatch.main([str(waves)]) == 1
    out = capsys.readouterr().out
    assert "=" not in out
    assert "never falls while CLK is held high" in out


@pytest.mark.parametrize("damage", ["column", "garbled", "short_row", "no_log", "no_end", "unpaired", "no_file"])
def test_main_fails_on_a_bad_input(tmp_path, capsys, damage):
    time, signals = scenario()
    if damage == "column":
        del signals["clk_ok"]
    waves = write_run(tmp_path, time, signals)
    if damage in ("garbled", "short_row"):
        lines = waves.read_text().splitlines()
        lines[500] = lines[500].replace("e-", "x-", 1) if damage == "garbled" else lines[500].rsplit(" ", 1)[0]
        waves.write_text("\n".join(lines) + "\n")
    if damage == "no_log":
        (tmp_path / "run.log").unlink()
    if damage == "no_end":
        write_run(tmp_path, time, signals, events=EVENT_LINES[:-1])
    if damage == "unpaired":
        write_run(tmp_path, time, signals, events=EVENT_LINES[:-2] + EVENT_LINES[-1:])
    if damage == "no_file":
        waves.unlink()
    assert clockwatch.main([str(waves)]) == 2
    assert "=" not in capsys.readouterr().out


def test_stop_and_restart_events_must_pair_in_order():
    with pytest.raises(WaveformError):
        clockwatch.stops_from({"stop": [(3e-6, 1.0), (15e-6, 0.0)], "restart": [(16e-6,), (12e-6,)], "end": 20e-6})
    with pytest.raises(WaveformError):
        clockwatch.stops_from({"stop": [(3e-6, 0.7)], "restart": 12e-6, "end": 20e-6})


def test_current_keeps_its_sign(tmp_path):
    found, misses = measure(tmp_path, current=lambda when: np.full_like(when, 0.3e-6))
    assert misses == []
    assert found["current_ua"] == pytest.approx(-0.3, abs=2e-3)
