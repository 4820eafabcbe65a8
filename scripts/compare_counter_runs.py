"""Decisions and BOR edges of two runs of one bench, the transistor counter against another model."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from baftrip import events, measure  # noqa: E402

SIGNALS = ["vdd", "bor", "dec", "ph1", "ph1e", "strobe", "bias_ok"]


def edges(waves, after):
    return [(when, word) for when, _, word in events.events(waves) if when > after]


def clock_delay(waves, when):
    """Time from the last PH1 rise before an edge to the edge."""
    rises = [edge for edge in measure.crossings(waves, "ph1", rising=True) if edge < when]
    return when - rises[-1] if rises else float("nan")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reference", help="wrdata file of the transistor counter's run")
    parser.add_argument("other", help="wrdata file of the same bench with the other counter")
    parser.add_argument("--after", type=float, default=10e-9,
                        help="ignore BOR edges before this time (s), where the operating points differ")
    args = parser.parse_args(argv)

    reference = measure.read_waves(args.reference, SIGNALS)
    other = measure.read_waves(args.other, SIGNALS)
    end = min(reference.time[-1], other.time[-1])

    # Decisions
    first = [one for one in measure.decisions(reference) if one.time < end]
    second = [one for one in measure.decisions(other) if one.time < end]
    print(f"decisions: {len(first)} and {len(second)}")
    differing = sum(a.good != b.good for a, b in zip(first, second))
    print(f"decisions that differ: {differing + abs(len(first) - len(second))}")
    if first and len(first) == len(second):
        shift = max(abs(a.time - b.time) for a, b in zip(first, second))
        rail = max(abs(a.rail - b.rail) for a, b in zip(first, second))
        print(f"largest shift of a PH1 edge: {shift * 1e12:.1f} ps, of a weighed rail: {rail * 1e6:.2f} uV")

    # BOR edges
    first_edges = [edge for edge in edges(reference, args.after) if edge[0] < end]
    second_edges = [edge for edge in edges(other, args.after) if edge[0] < end]
    print(f"BOR edges after {args.after * 1e9:g} ns: {len(first_edges)} and {len(second_edges)}")
    for (when, kind), (other_when, other_kind) in zip(first_edges, second_edges):
        print(f"  {kind} at {when * 1e6:.6f} us, {other_kind} at {other_when * 1e6:.6f} us, "
              f"difference {(other_when - when) * 1e12:+.0f} ps, "
              f"PH1 to BOR {clock_delay(reference, when) * 1e9:.3f} and {clock_delay(other, other_when) * 1e9:.3f} ns")
    same = len(first_edges) == len(second_edges) and all(
        a[1] == b[1] for a, b in zip(first_edges, second_edges))
    print("BOR edges agree in number and direction" if same else "BOR edges differ in number or direction")
    return 0 if same and not differing and len(first) == len(second) else 1


if __name__ == "__main__":
    sys.exit(main())
