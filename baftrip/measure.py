"""Figures of the Baftrip benches, taken from the waveforms that each deck writes with wrdata."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

CLOCK_PERIOD = 1e-6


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


def falling_trip(found, highs_needed=5):
    """Mean rail of the last high and the first low decision, after enough high ones."""
    for index, decision in enumerate(found):
        if not decision.good:
            if index < highs_needed:
                return None
            return 0.5 * (found[index - 1].rail + decision.rail)
    return None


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


def trip_figures(waves):
    trip, why = bisection_trip(decisions(waves))
    if trip is None:
        return {}, why
    return {"falling_v": trip}, ""


def trip_ramp_figures(waves):
    trip = falling_trip(decisions(waves))
    if trip is None:
        return {}, "no low decision after five valid high ones"
    return {"falling_v": trip}, ""


def released_until(waves, when):
    """True when BOR stays low from the start of the run until when."""
    early = waves.time <= when
    return not np.any(waves["bor"][early] > 0.5 * waves["vdd"][early])


def step_figures(waves, events):
    """Clocks from the rail step to BOR, in a run that starts with the counter released.

    BOR must stay low from the first point until the step, after at least one valid high decision.
    """
    step = events["step_start"]
    if not released_until(waves, step):
        return {}, "BOR was not released from the start until the step"
    before = [decision for decision in decisions(waves) if decision.time < step]
    if not before or not all(decision.good for decision in before):
        return {}, "no valid high decision was made before the step"
    asserted = crossings(waves, "bor", rising=True, after=step)
    if not asserted:
        return {}, "BOR never asserted after the step"
    return {"assert_clocks": (asserted[0] - step) / CLOCK_PERIOD}, ""


def ramp_figures(waves, events):
    start = events["ramp_start"]
    if waves["bor"][0] < 0.5 * waves["vdd"][0]:
        return {}, "BOR did not start asserted"
    early = crossings(waves, "bor", rising=False)
    if early and early[0] < start:
        return {}, "BOR was released before the ramp began"
    edges = crossings(waves, "bor", rising=False, after=start)
    if not edges:
        return {}, "BOR was never released"
    return {"release_v": waves.at("vdd", edges[0]), "release_us": (edges[0] - start) * 1e6}, ""


def fall_figures(waves, events):
    """Delay from the rail crossing the run's own static trip point until BOR asserts.

    The static trip comes from the bisection that the run makes before the fall, so a slow
    decision path cannot hide behind a trip point that it set itself.
    """
    start = events["fall_start"]
    trip, why = bisection_trip([one for one in decisions(waves) if one.time < events["bisection_end"]])
    if trip is None:
        return {}, f"no static trip point, because {why}"
    released = crossings(waves, "bor", rising=False)
    if not released or released[-1] > start or waves.at("bor", start) > 0.5 * waves.at("vdd", start):
        return {}, "BOR was not released before the fall"
    rail = waves["vdd"]
    below = np.nonzero((waves.time > start) & (rail < trip))[0]
    if not below.size:
        return {}, "the rail never fell through the trip point"
    index = below[0]
    share = (rail[index - 1] - trip) / (rail[index - 1] - rail[index])
    crossed = waves.time[index - 1] + share * (waves.time[index] - waves.time[index - 1])
    asserted = crossings(waves, "bor", rising=True, after=start)
    if not asserted:
        return {}, "BOR never asserted on the fall"
    return {"assert_delay_us": (asserted[0] - crossed) * 1e6, "trip_v": trip}, ""


def supply_figures(waves, events, clocks=20):
    start = events["average_start"]
    stop = start + clocks * CLOCK_PERIOD
    if waves.time[-1] < stop:
        return {}, "the run ends before the averaging window does"
    if not released_until(waves, stop):
        return {}, "BOR was not released from the start until the end of the window"
    window = (waves.time >= start) & (waves.time <= stop)
    current = np.trapezoid(waves["isupply"][window], waves.time[window]) / (waves.time[window][-1] - waves.time[window][0])
    return {"current_ua": abs(current) * 1e6}, ""


def function_figures(waves, events):
    """Clock edges at which BOR is wrong inside the deck's windows, plus a glitch that is not
    seen exactly once.

    The glitch spans one sampling instant, so it must give exactly one low decision, and one low
    decision alone must leave BOR released.
    """
    edges = crossings(waves, "ph1", rising=True)
    errors = 0
    checked = 0
    for start, stop, expected in events["window"]:
        for edge in edges:
            if start <= edge <= stop:
                checked += 1
                asserted = waves.at("bor", edge) > 0.5 * waves.at("vdd", edge)
                errors += asserted != bool(expected)
    if not checked:
        return {}, "no clock edge fell inside the checked windows"
    glitch_start, glitch_stop = events["glitch"][0]
    lows = [one for one in decisions(waves) if glitch_start <= one.time <= glitch_stop and not one.good]
    errors += len(lows) != 1
    return {"errors": errors, "checked_edges": checked, "glitch_lows": len(lows)}, ""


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

BENCHES = {
    "trip": (DECISION_SIGNALS, [], lambda waves, events: trip_figures(waves)),
    "trip_ramp": (DECISION_SIGNALS, [], lambda waves, events: trip_ramp_figures(waves)),
    "step": (DECISION_SIGNALS + ["bor"], ["step_start"], step_figures),
    "ramp": (["vdd", "bor"], ["ramp_start"], ramp_figures),
    "fall": (DECISION_SIGNALS + ["bor"], ["bisection_end", "fall_start"], fall_figures),
    "supply": (["vdd", "bor", "isupply"], ["average_start"], supply_figures),
    "function": (DECISION_SIGNALS + ["bor"], ["window", "glitch"], function_figures),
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
    figures, why = measure(waves, events)
    if not figures:
        print(f"{args.bench}: no figure, because {why}")
        return 0
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"error: {name} is not finite", file=sys.stderr)
            return 2
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
