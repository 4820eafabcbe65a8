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
    """The earliest PH1 edge whose decision counts: the third after BIAS_OK rises.

    The first PH1 after BIAS_OK may be cut short, the second is the first full offset storage,
    and the decision made from it is sampled on the third.
    """
    bias_up = crossings(waves, "bias_ok", rising=True)
    if waves["bias_ok"][0] > 0.5 * waves["vdd"][0]:
        bias_up = [waves.time[0]] + bias_up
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


def release_time(waves, hold_until):
    """When BOR is first released, if that happens before hold_until."""
    edges = crossings(waves, "bor", rising=False)
    return edges[0] if edges and edges[0] <= hold_until else None


def trip_figures(waves):
    found = decisions(waves)
    trip = falling_trip(found)
    if trip is None:
        return {}, "no low decision after five valid high ones"
    return {"falling_v": trip}, ""


def step_figures(waves, step_time, hold_until):
    released = release_time(waves, hold_until)
    if released is None:
        return {}, "BOR was not released before the step"
    asserted = crossings(waves, "bor", rising=True, after=step_time)
    if not asserted:
        return {}, "BOR never asserted after the step"
    return {"assert_clocks": (asserted[0] - step_time) / CLOCK_PERIOD,
            "release_us": released * 1e6}, ""


def ramp_figures(waves, ramp_start):
    if waves["bor"][0] < 0.5 * waves["vdd"][0]:
        return {}, "BOR did not start asserted"
    edges = crossings(waves, "bor", rising=False, after=ramp_start)
    early = crossings(waves, "bor", rising=False)
    if early and early[0] < ramp_start:
        return {}, "BOR was released before the ramp began"
    if not edges:
        return {}, "BOR was never released"
    return {"release_v": waves.at("vdd", edges[0]), "release_us": (edges[0] - ramp_start) * 1e6}, ""


def fall_figures(waves, fall_start, hold_until):
    if release_time(waves, hold_until) is None:
        return {}, "BOR was not released before the fall"
    trip = falling_trip([one for one in decisions(waves) if one.time > fall_start - 5 * CLOCK_PERIOD])
    if trip is None:
        return {}, "no trip found on the fall"
    rail = waves["vdd"]
    below = np.nonzero((waves.time > fall_start) & (rail < trip))[0]
    if not below.size:
        return {}, "the rail never fell through the trip point"
    index = below[0]
    share = (rail[index - 1] - trip) / (rail[index - 1] - rail[index])
    crossed = waves.time[index - 1] + share * (waves.time[index] - waves.time[index - 1])
    asserted = crossings(waves, "bor", rising=True, after=fall_start)
    if not asserted:
        return {}, "BOR never asserted on the fall"
    return {"assert_delay_us": (asserted[0] - crossed) * 1e6, "trip_v": trip}, ""


def supply_figures(waves, start, clocks=20):
    stop = start + clocks * CLOCK_PERIOD
    if waves.time[-1] < stop:
        return {}, "the run ends before the averaging window does"
    window = (waves.time >= start) & (waves.time <= stop)
    if np.any(waves["bor"][window] > 0.5 * waves["vdd"][window]):
        return {}, "BOR was asserted in the averaging window"
    current = np.trapezoid(waves["isupply"][window], waves.time[window]) / (waves.time[window][-1] - waves.time[window][0])
    return {"current_ua": abs(current) * 1e6}, ""


def function_figures(waves, windows):
    """Count clock edges at which BOR is wrong inside windows of (start, stop, expected)."""
    edges = crossings(waves, "ph1", rising=True)
    errors = 0
    checked = 0
    for start, stop, expected in windows:
        for edge in edges:
            if start <= edge <= stop:
                checked += 1
                asserted = waves.at("bor", edge) > 0.5 * waves.at("vdd", edge)
                errors += asserted != expected
    if not checked:
        return {}, "no clock edge fell inside the checked windows"
    return {"errors": errors, "checked_edges": checked}, ""


def parse_windows(text):
    """'0:15u:1,20u:40u:0' into [(0, 15e-6, True), (20e-6, 40e-6, False)]."""
    scale = {"u": 1e-6, "n": 1e-9, "m": 1e-3}
    windows = []
    for part in text.split(","):
        start, stop, expected = part.split(":")
        windows.append((_seconds(start, scale), _seconds(stop, scale), expected == "1"))
    return windows


def _seconds(word, scale):
    return float(word[:-1]) * scale[word[-1]] if word[-1] in scale else float(word)


BENCHES = {
    "trip": (["vdd", "dec", "ph1", "ph1e", "strobe", "bias_ok"], lambda waves, args: trip_figures(waves)),
    "step": (["vdd", "bor"], lambda waves, args: step_figures(waves, args.at, args.hold)),
    "ramp": (["vdd", "bor"], lambda waves, args: ramp_figures(waves, args.at)),
    "fall": (["vdd", "bor", "dec", "ph1", "ph1e", "strobe", "bias_ok"], lambda waves, args: fall_figures(waves, args.at, args.hold)),
    "supply": (["vdd", "bor", "isupply"], lambda waves, args: supply_figures(waves, args.at)),
    "function": (["vdd", "bor", "ph1"], lambda waves, args: function_figures(waves, parse_windows(args.windows))),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the figures of one bench run as 'name = number'.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("waves", help="the wrdata file of the run")
    parser.add_argument("--at", type=float, default=0.0, help="the time of the stimulus: step, ramp or fall start, or averaging start")
    parser.add_argument("--hold", type=float, default=15e-6, help="latest time by which BOR must have been released")
    parser.add_argument("--windows", default="", help="function bench: start:stop:expected,...")
    args = parser.parse_args(argv)

    names, measure = BENCHES[args.bench]
    try:
        waves = read_waves(args.waves, names)
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    figures, why = measure(waves, args)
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
