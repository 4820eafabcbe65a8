"""Figures of the Baftrip benches, taken from the waveforms that each deck writes with wrdata."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

CLOCK_PERIOD = 1e-6

# CLK rise to PH1 rise, wider than any corner gives, so that only a window border within it
# leaves an edge count open
PH1_DELAY = (0.02e-6, 0.45e-6)

REACH_TOLERANCE = 1e-9
DECISION_MARGIN = 10e-9
RELEASE_TAIL = 50e-9
RELEASE_LATENCY = 50e-9
CLOCK_LOSS_LIMIT = 10e-6


class WaveformError(Exception):
    """The waveform file is missing, cut off or garbled, so no figure can be taken from it."""


@dataclass
class Waves:
    time: np.ndarray
    signals: dict

    def __getitem__(self, name):
        return self.signals[name]

    def at(self, name, when):
        return float(np.interp(when, self.time, self.signals[name]))


@dataclass
class Decision:
    """One latch decision, as the counter sees it on the PH1 rising edge."""

    time: float
    good: bool
    rail: float


def read_waves(path, names, min_rows=20):
    """Read a wrdata table written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path} is missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path} is empty")
    header = lines[0].split()
    if header[0] != "time":
        raise WaveformError(f"{path} has no header line starting with 'time'")
    missing = [name for name in names if name not in header]
    if missing:
        raise WaveformError(f"{path} lacks the columns {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise WaveformError(f"{path} line {number} has {len(words)} columns, not {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WaveformError(f"{path} line {number} is not numeric") from None
        rows.append(values)
    if len(rows) < min_rows:
        raise WaveformError(f"{path} holds only {len(rows)} rows")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path} holds values that are not finite")
    steps = np.diff(table[:, 0])
    if np.any(steps < 0):
        raise WaveformError(f"{path} has time points out of order")

    # A run that stops and resumes writes its last point twice.
    table = table[np.concatenate(([True], steps > 0))]
    return Waves(table[:, 0], {name: table[:, header.index(name)] for name in header[1:]})


def crossings(waves, name, rising=True, after=0.0):
    """Times at which a logic signal crosses half of the rail, interpolated."""
    level = waves[name] - 0.5 * waves["vdd"]
    above = level > 0
    if rising:
        places = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        places = np.nonzero(above[:-1] & ~above[1:])[0]
    times = []
    for index in places:
        first, second = level[index], level[index + 1]
        share = first / (first - second)
        times.append(waves.time[index] + share * (waves.time[index + 1] - waves.time[index]))
    return [when for when in times if when > after]


def first_valid(waves):
    """The earliest PH1 edge whose decision counts.

    A bench whose operating point is found in PH1 with BIAS_OK already high starts from a
    settled offset storage, so its first PH1 edge reads a valid decision. Otherwise the first PH1
    after BIAS_OK may be cut short, the second is the first full offset storage, and the decision
    made from it is sampled on the third.
    """
    if waves["bias_ok"][0] > 0.5 * waves["vdd"][0]:
        edges = crossings(waves, "ph1", rising=True)
        return edges[0] if edges else None
    bias_up = crossings(waves, "bias_ok", rising=True)
    if not bias_up:
        return None
    edges = crossings(waves, "ph1", rising=True, after=bias_up[0])
    return edges[2] if len(edges) >= 3 else None


def decisions(waves):
    """Every decision from the first valid one on, with the rail it weighed.

    The divider samples the rail once when PH1E falls and once more when STROBE rises, so a
    decision weighs the mean of the two.
    """
    start = first_valid(waves)
    if start is None:
        return []
    samples = crossings(waves, "ph1e", rising=False)
    strobes = crossings(waves, "strobe", rising=True)
    found = []
    for edge in crossings(waves, "ph1", rising=True, after=start - 1e-12):
        strobe = [when for when in strobes if when < edge]
        if not strobe:
            continue
        sample = [when for when in samples if when < strobe[-1]]
        if not sample:
            continue
        rail = 0.5 * (waves.at("vdd", sample[-1]) + waves.at("vdd", strobe[-1]))
        good = waves.at("dec", edge) > 0.5 * waves.at("vdd", edge)
        found.append(Decision(edge, good, rail))
    return found


def bisection_trip(found, resolution=1.2e-3):
    """Middle of the bracket between the highest low decision and the lowest high one."""
    highs = [decision.rail for decision in found if decision.good]
    lows = [decision.rail for decision in found if not decision.good]
    if not highs or not lows:
        return None, "the decisions never changed"
    if min(highs) <= max(lows):
        return None, "a high decision lies at or below a low one"
    if min(highs) - max(lows) > resolution:
        return None, f"the bracket is wider than {resolution * 1e3:g} mV"
    return 0.5 * (min(highs) + max(lows)), ""


# Run checks
# Each returns a list of misses, empty when the run passes. A measurement collects all of them
# and gives no figure while any is left.

def us(when):
    return f"{when * 1e6:.3f} us"


def reach_misses(waves, when, what):
    if waves.time[-1] < when - REACH_TOLERANCE:
        return [f"the run ends at {us(waves.time[-1])}, before {what} at {us(when)}"]
    return []


def past_misses(waves, when, what, margin):
    if waves.time[-1] < when + margin:
        return [f"the run ends at {us(waves.time[-1])}, less than {margin * 1e9:g} ns after {what} at {us(when)}"]
    return []


def expected_edges(start, stop, pauses=()):
    """Fewest and most PH1 rising edges that the window from start to stop can hold.

    CLK rises on every whole microsecond, except while it is held between a stop's last edge and
    the restart's first one, and PH1 follows each rise by the clock generator's delay. That delay
    is only known to lie within PH1_DELAY, so a window border close to an edge leaves the count
    open by one.
    """
    fewest = most = 0
    first = max(1, math.floor((start - PH1_DELAY[1]) / CLOCK_PERIOD))
    last = math.ceil((stop - PH1_DELAY[0]) / CLOCK_PERIOD)
    for count in range(first, last + 1):
        rise = count * CLOCK_PERIOD
        if any(held + REACH_TOLERANCE < rise < back - REACH_TOLERANCE for held, back in pauses):
            continue
        earliest, latest = rise + PH1_DELAY[0], rise + PH1_DELAY[1]
        fewest += start <= earliest and latest <= stop
        most += earliest <= stop and latest >= start
    return fewest, most


def edge_misses(waves, start, stop, what, pauses=()):
    """The PH1 edges from start to stop must be as many as the clock gives there."""
    fewest, most = expected_edges(start, stop, pauses)
    found = len([edge for edge in crossings(waves, "ph1", rising=True) if start <= edge <= stop])
    if fewest <= found <= most:
        return []
    expected = str(fewest) if fewest == most else f"{fewest} to {most}"
    return [f"{what} ({us(start)} to {us(stop)}) holds {found} PH1 edges, not {expected}"]


def gap_misses(found, what):
    """Consecutive decisions must be one clock apart."""
    misses = []
    for first, second in zip(found, found[1:]):
        if abs(second.time - first.time - CLOCK_PERIOD) > 0.5 * CLOCK_PERIOD:
            misses.append(f"{what} at {us(first.time)} and {us(second.time)} are not one clock apart")
    return misses


def level_misses(waves, name, start, stop, high, what):
    """A logic signal must stay on one side of half the rail from start to stop."""
    inside = (waves.time >= start) & (waves.time <= stop)
    wrong = inside & ((waves[name] > 0.5 * waves["vdd"]) != high)
    if not np.any(wrong):
        return []
    begins = wrong & ~np.concatenate(([False], wrong[:-1]))
    times = ", ".join(f"{when * 1e6:.3f}" for when in waves.time[begins])
    level, other = ("high", "low") if high else ("low", "high")
    return [f"{name.upper()} is not {level} {what}: it goes {other} at {times} us"]


def clock_edges(waves):
    """CLK edges in both directions."""
    return sorted(crossings(waves, "clk", rising=True) + crossings(waves, "clk", rising=False))


def watchdog_misses(waves):
    """CLK_OK must stay high from the second CLK edge to the end of the run.

    The operating point can leave one timer charged, and the first edge clears it.
    """
    edges = clock_edges(waves)
    if len(edges) < 2:
        return ["CLK makes fewer than two edges, so the watchdog cannot be judged"]
    return level_misses(waves, "clk_ok", edges[1], waves.time[-1], True,
                        f"with the clock running from the second CLK edge at {us(edges[1])}")


def mean_over(waves, name, start, stop):
    inside = (waves.time > start) & (waves.time < stop)
    time = np.concatenate(([start], waves.time[inside], [stop]))
    values = np.interp(time, waves.time, waves[name])
    return float(np.trapezoid(values, time) / (stop - start))


def event_rows(events, name):
    """An event as a list of value tuples, also when the deck printed it once with one value."""
    value = events[name]
    return [(value,)] if isinstance(value, float) else list(value)


def result(figures, misses):
    return ({}, misses) if misses else (figures, [])


# Core benches

def trip_figures(waves, events):
    """Falling trip point from a bisection, whose decisions the run must all hold."""
    needed = int(events["bisection_decisions"])
    found = decisions(waves)
    misses = gap_misses(found, "the decisions")
    if len(found) < needed:
        misses.append(f"the run holds {len(found)} valid decisions, not the bisection's {needed}")
    else:
        misses += past_misses(waves, found[needed - 1].time, "the last decision", DECISION_MARGIN)
    trip, why = bisection_trip(found)
    if trip is None:
        misses.append(f"no trip point, because {why}")
    return result({"falling_v": trip}, misses)


def trip_ramp_figures(waves, events):
    """Mean rail of the last high and the first low decision, after five high ones."""
    found = decisions(waves)
    lows = [index for index, decision in enumerate(found) if not decision.good]
    if not lows or lows[0] < 5:
        seen = f"{lows[0]} high ones before the first low" if lows else f"{len(found)} decisions, none low"
        return {}, [f"no low decision after five valid high ones ({seen}, and the run ends at {us(waves.time[-1])})"]
    index = lows[0]
    misses = gap_misses(found[:index + 1], "the decisions")
    misses += past_misses(waves, found[index].time, "the first low decision", DECISION_MARGIN)
    return result({"falling_v": 0.5 * (found[index - 1].rail + found[index].rail)}, misses)


# Whole-circuit benches

def step_assertion(waves, step, misses):
    """Clocks from the step until BOR asserts, with the misses found so far and those after it."""
    asserted = crossings(waves, "bor", rising=True, after=step)
    if asserted:
        misses += edge_misses(waves, step, asserted[0], "the run from the step to the assertion")
    else:
        misses.append(f"BOR never asserted after the step, and the run ends at {us(waves.time[-1])}")
    misses += watchdog_misses(waves)
    if misses:
        return {}, misses
    return {"assert_clocks": (asserted[0] - step) / CLOCK_PERIOD}, []


def step_figures(waves, events):
    """Clocks from the rail step to BOR, in a run that starts with the counter released.

    BOR must stay low and CLK_OK high from the first point until the step, after at least one
    valid high decision.
    """
    step = events["step_start"]
    misses = reach_misses(waves, step, "the step")
    misses += level_misses(waves, "bor", 0.0, step, False, "from the start until the step")
    misses += level_misses(waves, "clk_ok", 0.0, step, True, "from the start until the step")
    misses += edge_misses(waves, 0.0, step, "the run before the step")
    before = [decision for decision in decisions(waves) if decision.time < step]
    if not before or not all(decision.good for decision in before):
        misses.append("no valid high decision was made before the step")
    return step_assertion(waves, step, misses)


def step_reset_figures(waves, events):
    """Clocks from the rail step to BOR, in a run whose kit-cell counter starts in reset.

    BOR must start asserted, be released by eight high decisions and stay released until the
    step.
    """
    step = events["step_start"]
    misses = reach_misses(waves, step, "the step")
    if waves["bor"][0] < 0.5 * waves["vdd"][0]:
        misses.append("BOR did not start asserted")
    released = crossings(waves, "bor", rising=False)
    if not released or released[0] > step:
        misses.append("BOR was not released before the step")
    else:
        misses += level_misses(waves, "bor", released[0] + 1e-9, step, False, "from the release until the step")
    misses += edge_misses(waves, 0.0, step, "the run before the step")
    return step_assertion(waves, step, misses)


def ramp_figures(waves, events):
    """Rail at the first release on a rising ramp that starts in reset."""
    start = events["ramp_start"]
    misses = reach_misses(waves, start, "the ramp start")
    misses += level_misses(waves, "bor", 0.0, start, True, "from the start until the ramp")
    released = crossings(waves, "bor", rising=False, after=start)
    if released:
        misses += past_misses(waves, released[0], "the release", RELEASE_TAIL)
        misses += edge_misses(waves, start, released[0], "the ramp up to the release")
    else:
        misses.append(f"BOR was never released, and the run ends at {us(waves.time[-1])}")
    misses += watchdog_misses(waves)
    if misses:
        return {}, misses
    return {"release_v": waves.at("vdd", released[0]), "release_us": (released[0] - start) * 1e6}, []


def fall_figures(waves, events):
    """Delay from the rail crossing the run's own static trip point until BOR asserts.

    The static trip comes from the bisection that the run makes before the fall, so a slow
    decision path cannot hide behind a trip point that it set itself.
    """
    start, bisection_end = events["fall_start"], events["bisection_end"]
    misses = reach_misses(waves, bisection_end, "the end of the bisection")
    misses += reach_misses(waves, start, "the fall start")

    # Static trip
    bisection = [one for one in decisions(waves) if one.time < bisection_end]
    fewest, most = expected_edges(0.0, bisection_end)
    if not fewest <= len(bisection) <= most:
        misses.append(f"the bisection holds {len(bisection)} valid decisions, not {fewest}")
    trip, why = bisection_trip(bisection)
    if trip is None:
        misses.append(f"no static trip point, because {why}")

    # Release before the fall
    misses += edge_misses(waves, bisection_end, start, "the run from the bisection to the fall")
    released = crossings(waves, "bor", rising=False)
    if not released or released[-1] > start or waves.at("bor", start) > 0.5 * waves.at("vdd", start):
        misses.append("BOR was not released before the fall")

    # Crossing and assertion
    crossed = None
    if trip is not None:
        rail = waves["vdd"]
        below = np.nonzero((waves.time > start) & (rail < trip))[0]
        if below.size:
            index = below[0]
            share = (rail[index - 1] - trip) / (rail[index - 1] - rail[index])
            crossed = waves.time[index - 1] + share * (waves.time[index] - waves.time[index - 1])
        else:
            misses.append(f"the rail never fell through the trip point, and the run ends at {us(waves.time[-1])}")
    asserted = crossings(waves, "bor", rising=True, after=start)
    if asserted:
        misses += edge_misses(waves, start, asserted[0], "the fall up to the assertion")
    else:
        misses.append(f"BOR never asserted on the fall, and the run ends at {us(waves.time[-1])}")
    misses += watchdog_misses(waves)
    if misses:
        return {}, misses
    return {"assert_delay_us": (asserted[0] - crossed) * 1e6, "trip_v": trip}, []


def supply_figures(waves, events, clocks=20):
    """Mean current drawn from the supply over a window of whole clocks with BOR released.

    ngspice gives the source's current as negative while it delivers, so the figure is minus the
    mean of isupply. A current that flows back into the supply shows negative.
    """
    start = events["average_start"]
    stop = start + clocks * CLOCK_PERIOD
    misses = reach_misses(waves, stop, "the end of the averaging window")
    misses += level_misses(waves, "bor", 0.0, stop, False, "from the start until the end of the window")
    misses += level_misses(waves, "clk_ok", 0.0, start, True, "from the start until the window")
    misses += edge_misses(waves, start, stop, "the averaging window")
    misses += watchdog_misses(waves)
    if misses:
        return {}, misses
    return {"current_ua": -mean_over(waves, "isupply", start, stop) * 1e6}, []


def function_figures(waves, events):
    """Clock edges at which BOR is wrong inside the deck's windows, plus a glitch that is not
    seen exactly once.

    The glitch spans one sampling instant, so it must give exactly one low decision, and one low
    decision alone must leave BOR released.
    """
    windows = event_rows(events, "window")
    glitches = event_rows(events, "glitch")
    misses = reach_misses(waves, max(row[1] for row in windows + glitches), "the end of the last window")

    edges = crossings(waves, "ph1", rising=True)
    errors = checked = 0
    for start, stop, expected in windows:
        misses += edge_misses(waves, start, stop, "the window")
        for edge in edges:
            if start <= edge <= stop:
                checked += 1
                asserted = waves.at("bor", edge) > 0.5 * waves.at("vdd", edge)
                errors += asserted != bool(expected)

    found = decisions(waves)
    glitch_lows = 0
    for start, stop in glitches:
        inside = [one for one in found if start <= one.time <= stop]
        fewest, most = expected_edges(start, stop)
        if not fewest <= len(inside) <= most:
            misses.append(f"the glitch window ({us(start)} to {us(stop)}) holds {len(inside)} valid decisions, "
                          f"not {fewest}")
        lows = sum(not one.good for one in inside)
        errors += lows != 1
        glitch_lows += lows
    misses += watchdog_misses(waves)
    return result({"errors": errors, "checked_edges": checked, "glitch_lows": glitch_lows}, misses)


def clockloss_figures(waves, events, highs_to_release=8, longest=CLOCK_LOSS_LIMIT):
    """Assertion after each clock stop and the release after each restart.

    BOR must rise after the watchdog's CLK_OK falls, within the stop, and stay high until CLK
    returns. After the restart it must fall at the PH1 edge that reads the eighth consecutive high
    decision. A decision made while BIAS_OK is low counts as low, as in the counter. A stop longer
    than the longest allowed assertion in which neither CLK_OK falls nor BOR asserts counts with
    its whole length, a lower bound that fails the row's maximum.
    """
    stops = event_rows(events, "stop")
    restarts = [row[0] for row in event_rows(events, "restart")]
    end = events["run_end"]
    misses = reach_misses(waves, end, "the planned end")
    if len(stops) != len(restarts) or not stops:
        return {}, misses + [f"the deck prints {len(stops)} stops and {len(restarts)} restarts"]
    times = [time for pair in zip([row[0] for row in stops], restarts) for time in pair]
    if times != sorted(times) or times[-1] >= end:
        return {}, misses + ["the stops and restarts do not alternate before the end"]
    pauses = [(row[0], back) for row, back in zip(stops, restarts)]
    follows = [row[0] for row in stops[1:]] + [end]

    # Released start
    first = stops[0][0]
    misses += level_misses(waves, "bor", 0.0, first, False, "from the start until the first stop")
    misses += level_misses(waves, "clk_ok", 0.0, first, True, "from the start until the first stop")
    misses += edge_misses(waves, 0.0, first, "the run before the first stop")

    # Assertion in each stop
    delays = []
    for (held, level), back in zip(stops, restarts):
        guard = 0.02 * CLOCK_PERIOD
        misses += level_misses(waves, "clk", held + guard, back - guard, bool(level), f"while held after {us(held)}")
        misses += edge_misses(waves, held, back, "the stop", pauses)
        if waves.at("bor", held) > 0.5 * waves.at("vdd", held):
            misses.append(f"BOR is not released at the stop at {us(held)}, so no assertion can be timed")
            continue
        watchdog = [when for when in crossings(waves, "clk_ok", rising=False, after=held) if when < back]
        asserted = [when for when in crossings(waves, "bor", rising=True, after=held) if when < back]
        if not watchdog and not asserted and back - held > longest:
            delays.append(back - held)
            continue
        if not watchdog:
            misses.append(f"CLK_OK never fell between the stop at {us(held)} and the restart at {us(back)}")
        if not asserted:
            misses.append(f"BOR never asserted between the stop at {us(held)} and the restart at {us(back)}")
            continue
        if watchdog and asserted[0] < watchdog[0]:
            misses.append(f"BOR asserted at {us(asserted[0])}, before CLK_OK fell at {us(watchdog[0])}")
        misses += level_misses(waves, "bor", asserted[0], back, True, f"from its assertion at {us(asserted[0])} "
                               f"until the restart")
        delays.append(asserted[0] - held)

    # Release after each restart
    found = decisions(waves)
    errors = 0
    counts = []
    for back, following in zip(restarts, follows):
        misses += level_misses(waves, "clk_ok", back + CLOCK_PERIOD, following, True,
                               f"from a clock after the restart at {us(back)}")
        misses += edge_misses(waves, back, following, "the run after the restart", pauses)
        window = [one for one in found if back < one.time <= following]
        highs = []
        count = 0
        for one in window:
            count = count + 1 if one.good and waves.at("bias_ok", one.time) > 0.5 * waves.at("vdd", one.time) else 0
            highs.append(count)
        released = [when for when in crossings(waves, "bor", rising=False, after=back) if when < following]
        if not released:
            if max(highs, default=0) < highs_to_release:
                misses.append(f"the run after the restart at {us(back)} holds no {highs_to_release}th consecutive "
                              f"high decision and no release")
            else:
                errors += 1
            continue
        read = [index for index, one in enumerate(window) if one.time <= released[0]]
        if not read or released[0] - window[read[-1]].time > RELEASE_LATENCY:
            errors += 1
            continue
        counts.append(highs[read[-1]])
        errors += highs[read[-1]] != highs_to_release

    if misses:
        return {}, misses
    figures = {"assert_us": max(delays) * 1e6, "release_errors": errors}
    if counts:
        figures.update(release_highs_min=min(counts), release_highs_max=max(counts))
    return figures, []


def read_events(path, needed):
    """Event times that a deck prints into its log as 'event NAME VALUE ...'.

    A name with one value gives a number, a name printed with several values gives a list of
    tuples, one for each line.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) < 3 or words[0] != "event":
            continue
        try:
            values = tuple(float(word) for word in words[2:])
        except ValueError:
            raise WaveformError(f"{path} has an event line that is not numeric: {line.strip()}") from None
        found.setdefault(words[1], []).append(values)
    missing = [name for name in needed if name not in found]
    if missing:
        raise WaveformError(f"{path} lacks the events {', '.join(missing)}")
    return {name: values[0][0] if len(values) == 1 and len(values[0]) == 1 else values
            for name, values in found.items()}


DECISION_SIGNALS = ["vdd", "dec", "ph1", "ph1e", "strobe", "bias_ok"]
WHOLE_SIGNALS = DECISION_SIGNALS + ["bor", "clk", "clk_ok"]

BENCHES = {
    "trip": (DECISION_SIGNALS, ["bisection_decisions"], trip_figures),
    "trip_ramp": (DECISION_SIGNALS, [], trip_ramp_figures),
    "step_reset": (WHOLE_SIGNALS, ["step_start"], step_reset_figures),
    "step": (WHOLE_SIGNALS, ["step_start"], step_figures),
    "ramp": (["vdd", "bor", "clk", "clk_ok", "ph1"], ["ramp_start"], ramp_figures),
    "fall": (WHOLE_SIGNALS, ["bisection_end", "fall_start"], fall_figures),
    "supply": (["vdd", "bor", "clk", "clk_ok", "ph1", "isupply"], ["average_start"], supply_figures),
    "function": (WHOLE_SIGNALS, ["window", "glitch"], function_figures),
    "clockloss": (WHOLE_SIGNALS, ["stop", "restart", "run_end"], clockloss_figures),
}


# ngspice goes on after these, with the event-driven counter's output held at 0
COSIM_TROUBLE = ("Unable to open input file", "mismatched XSPICE/co-simulator")


def check_cosim(path):
    """Fail a run whose log shows that the event-driven counter's logic did not load."""
    path = Path(path)
    if not path.is_file():
        return
    text = path.read_text(errors="replace")
    for phrase in COSIM_TROUBLE:
        if phrase in text:
            raise WaveformError(f"{path} shows that the event-driven counter did not load ({phrase})")


def report(bench, figures, misses):
    """Print the figures as 'name = number', or every miss; the exit status of a measurement."""
    if misses or not figures:
        print(f"{bench}: no figure, because of these misses:")
        for miss in misses or ["the measurement found nothing"]:
            print(f"  - {miss}")
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"error: {name} is not finite", file=sys.stderr)
            return 2
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the figures of one bench run as 'name = number'.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("waves", help="the wrdata file of the run")
    parser.add_argument("--log", help="the run's log with the deck's event lines (default: run.log beside the waves)")
    args = parser.parse_args(argv)

    names, needed, measure = BENCHES[args.bench]
    log = Path(args.log) if args.log else Path(args.waves).parent / "run.log"
    try:
        check_cosim(log)
        waves = read_waves(args.waves, names)
        events = read_events(log, needed) if needed else {}
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    figures, misses = measure(waves, events)
    return report(args.bench, figures, misses)


if __name__ == "__main__":
    sys.exit(main())
