"""Markdown table of the corner crossings, from the run folders that `make crossings` leaves."""

import re
import sys
from pathlib import Path

CROSSINGS = ["ss_m40_typ", "ss_85_typ", "ff_85_low", "ff_m40_low", "tt_wcs", "tt_bcs", "ss_bcs", "ff_wcs"]

# bench, figure, heading, lowest, highest, format
FIGURES = [
    ("startup", "settle_us", "Bias start-up (us)", None, 5, ".2f"),
    ("stability", "phase_margin_deg", "Phase margin (deg)", 60, None, ".1f"),
    ("divider", "zero_v", "Divider zero (V)", 1.078, 1.082, ".5f"),
    ("latch", "decision_ns", "Latch decision (ns)", None, 40, ".2f"),
    ("trip", "falling_v", "Trip point (V)", 1.060, 1.100, ".4f"),
    ("step", "assert_clocks", "Step to BOR (clocks)", None, 3, ".3f"),
]

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def figure(folder, bench, name):
    """The last value printed under name by the bench's deck or its measurement."""
    found = None
    for log in ("run.log", "post.log"):
        path = folder / "spec" / bench / folder.name / log
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if match and match.group(1) == name:
                found = float(match.group(2))
    return found


def cell(value, lowest, highest, form):
    if value is None:
        return "no figure (fails)"
    good = (lowest is None or value >= lowest) and (highest is None or value <= highest)
    return f"{value:{form}}" if good else f"{value:{form}} (misses)"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    root = Path(argv[0] if argv else "build/sweeps/crossings")
    lines = ["| Crossing | " + " | ".join(figure_spec[2] for figure_spec in FIGURES) + " |",
             "| --- |" + " --- |" * len(FIGURES)]
    misses = 0
    for crossing in CROSSINGS:
        cells = []
        for bench, name, _, lowest, highest, form in FIGURES:
            text = cell(figure(root / crossing, bench, name), lowest, highest, form)
            misses += "(" in text
            cells.append(text)
        lines.append(f"| {crossing} | " + " | ".join(cells) + " |")
    print("\n".join(lines))
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
