"""Figures of the clock watchdog bench: timeouts, recovery, false fires and supply current."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from baftrip.measure import CLOCK_PERIOD, WaveformError, crossings, event_rows, read_events, read_waves, report

SIGNALS = ["vdd", "clk", "clk_ok", "timer_high", "timer_low", "isupply"]
EVENTS = ["stop", "restart", "end"]

# A stimulus edge must cross half the rail this close to the time that the deck prints for it.
EDGE_TOLERANCE = 5e-9
# Levels are read this far from an edge, where CLK has settled behind its 1 kohm.
SETTLE = 20e-9
# The current is averaged over whole clock periods of the first running stretch, from here on.
AVERAGE_FROM = 1e-6
NAMES = {1.0: "high", 0.0: "low", 0.5: "mid"}
# The longest timeout that the rows allow. A stop that never fires bounds the timeout from below
# by its own length, which says something only if the stop is longer than this.
LONGEST_TIMEOUT = 10e-6


@dataclass
class Stop:
    edge: float
    level: float
    restart: float


def stops_from(events):
    """Pair each stop with the restart that follows it. A mismatch is an error, not a miss."""
    stops = event_rows(events, "stop")
    restarts = event_rows(events, "restart")
    if any(len(row) != 2 for row in stops) or any(len(row) != 1 for row in restarts):
        raise WaveformError("stop events need a time and a level, restart events a time")
    if not isinstance(events["end"], float):
        raise WaveformError("the log holds more than one end event")
    if len(stops) != len(restarts):
        raise WaveformError(f"{len(stops)} stops but {len(restarts)} restarts")
    paired = [Stop(edge, level, restart[0]) for (edge, level), restart in zip(stops, restarts)]
    times = [when for stop in paired for when in (stop.edge, stop.restart)] + [events["end"]]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise WaveformError("the stop, restart and end events are out of order")
    if any(stop.level not in NAMES for stop in paired):
        raise WaveformError("a stop level is not 0, 0.5 or 1")
    return paired


def share(waves, when):
    """CLK as a share of the rail."""
    return waves.at("clk", when) / waves.at("vdd", when)


def high(waves, name, when):
    return waves.at(name, when) > 0.5 * waves.at("vdd", when)


def between(times, start, stop):
    return [when for when in times if start < when < stop]


def mean_current(waves, stop):
    """Mean supply current over whole periods before the first stop, away from its edges."""
    last = stop - 0.25 * CLOCK_PERIOD
    periods = math.floor((last - AVERAGE_FROM) / CLOCK_PERIOD)
    if periods < 1:
        return None
    window = (waves.time >= last - periods * CLOCK_PERIOD) & (waves.time <= last)
    time = waves.time[window]
    return -np.trapezoid(waves["isupply"][window], time) / (time[-1] - time[0])


def figures(waves, events, longest=LONGEST_TIMEOUT):
    """Figures of one run and the list of misses. Any miss leaves no figure.

    A stop in which CLK_OK never falls counts with its whole length as its timeout, a lower
    bound that fails the row's maximum, and has no recovery to time.
    """
    stops = stops_from(events)
    end = events["end"]
    misses = []
    if waves.time[-1] < end - 1e-9:
        misses.append(f"the run stops at {waves.time[-1] * 1e6:.3f} us, short of its end at {end * 1e6:.3f} us")
        return {}, misses

    edges = crossings(waves, "clk", rising=True) + crossings(waves, "clk", rising=False)
    falls = crossings(waves, "clk_ok", rising=False)
    rises = crossings(waves, "clk_ok", rising=True)
    timeouts = {}
    recoveries = []
    unfired = 0
    for index, stop in enumerate(stops):
        name = NAMES[stop.level]
        following = stops[index + 1].edge if index + 1 < len(stops) else end

        # Stimulus as the deck describes it
        if not any(abs(when - stop.edge) < EDGE_TOLERANCE for when in edges):
            misses.append(f"no CLK edge at the {name} stop, {stop.edge * 1e6:.4f} us")
        if abs(share(waves, stop.restart - SETTLE) - stop.level) > 0.1:
            misses.append(f"CLK is not held {name} before its restart at {stop.restart * 1e6:.4f} us")
        after = share(waves, stop.restart + SETTLE)
        if min(after, 1 - after) > 0.1 or abs(after - stop.level) < 0.4:
            misses.append(f"CLK makes no full edge at the restart at {stop.restart * 1e6:.4f} us")

        # Timeout
        if not high(waves, "clk_ok", stop.edge):
            misses.append(f"CLK_OK is already low when CLK stops {name} at {stop.edge * 1e6:.4f} us")
        else:
            fell = between(falls, stop.edge, stop.restart)
            if fell:
                timeouts[name] = fell[0] - stop.edge
            elif stop.restart - stop.edge > longest:
                timeouts[name] = stop.restart - stop.edge
                unfired += 1
                continue
            else:
                misses.append(f"CLK_OK never falls while CLK is held {name} from {stop.edge * 1e6:.4f} us, "
                              f"and the stop is too short to bound the timeout")

        # Recovery
        rose = between(rises, stop.restart, following)
        if high(waves, "clk_ok", stop.restart):
            misses.append(f"CLK_OK is high at the restart at {stop.restart * 1e6:.4f} us")
        elif not rose:
            misses.append(f"CLK_OK never rises after the restart at {stop.restart * 1e6:.4f} us")
        else:
            recoveries.append(rose[0] - stop.restart)
    if misses:
        return {}, misses

    # Running stretches: from the start to the first stop, and from each restart to the next stop
    starts = [waves.time[0]] + [stop.restart for stop in stops]
    ends = [stop.edge for stop in stops] + [end]
    false_fires = int(not high(waves, "clk_ok", waves.time[0]))
    peak = 0.0
    for start, stop in zip(starts, ends):
        false_fires += len(between(falls, start, stop))
        settled = (waves.time > start + 0.25 * CLOCK_PERIOD) & (waves.time < stop)
        if np.any(settled):
            ratio = np.maximum(waves["timer_high"], waves["timer_low"])[settled] / waves["vdd"][settled]
            peak = max(peak, float(ratio.max()))

    current = mean_current(waves, stops[0].edge)
    if current is None:
        return {}, ["the first running stretch holds no whole clock period to average the current over"]

    found = {f"timeout_{name}_us": value * 1e6 for name, value in timeouts.items()}
    found.update({
        "timeout_min_us": min(timeouts.values()) * 1e6,
        "timeout_max_us": max(timeouts.values()) * 1e6,
        "false_fires": false_fires,
        "unfired_stops": unfired,
        "running_timer_peak": peak,
        "current_ua": current * 1e6,
    })
    if recoveries:
        found["recovery_max_ns"] = max(recoveries) * 1e9
    return found, []


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the clock watchdog figures of one run as 'name = number'.")
    parser.add_argument("waves", help="the wrdata file of the run")
    parser.add_argument("--log", help="the run's log with the deck's event lines (default: run.log beside the waves)")
    args = parser.parse_args(argv)

    log = Path(args.log) if args.log else Path(args.waves).parent / "run.log"
    try:
        waves = read_waves(args.waves, SIGNALS)
        found, misses = figures(waves, read_events(log, EVENTS))
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return report("clockwatch", found, misses)


if __name__ == "__main__":
    sys.exit(main())
