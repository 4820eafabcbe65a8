"""Step figures of the event-driven counter against the kit-cell counter, sample by sample."""

import csv
import sys
from pathlib import Path

EVENT_ROW = "step_assert"
CELLS_ROW = "step_assert_cells"


def read_pairs(values_csv):
    """{where: (event-driven figure, kit-cell figure)}; a sample missing either figure raises."""
    figures = {EVENT_ROW: {}, CELLS_ROW: {}}
    with open(values_csv, newline="") as handle:
        for row in csv.DictReader(handle):
            if row["row"] in figures:
                figures[row["row"]][row["where"]] = float(row["value"])
    places = sorted(set(figures[EVENT_ROW]) | set(figures[CELLS_ROW]))
    if not places:
        raise ValueError(f"{values_csv} holds no step figure")
    lonely = [where for where in places if where not in figures[EVENT_ROW] or where not in figures[CELLS_ROW]]
    if lonely:
        raise ValueError(f"{values_csv} lacks one of the two figures at {', '.join(lonely)}")
    return {where: (figures[EVENT_ROW][where], figures[CELLS_ROW][where]) for where in places}


def main(argv):
    pairs = read_pairs(Path(argv[0]) / "spec" / "values.csv")
    print("| Sample | Event-driven counter, released (clocks) | Kit-cell counter, from reset (clocks) | Difference (ns) |")
    print("| --- | --- | --- | --- |")
    for where, (event, cells) in pairs.items():
        print(f"| {where} | {event:.5f} | {cells:.5f} | {(cells - event) * 1e3:+.2f} |")
    largest = max(abs(cells - event) for event, cells in pairs.values())
    print(f"largest difference = {largest * 1e3:.3f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
