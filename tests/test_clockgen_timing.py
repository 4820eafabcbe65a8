"""Known-answer tests of the measurement in the clock generator's timing bench."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "bench" / "clockgen_timing.sp"
RAIL = 1.2
EDGE = 1e-9
CLOCKS = (1e-6, 2e-6, 3e-6)

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def control_block():
    text = DECK.read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def pwl(start_level, edges):
    """PWL breakpoints with 1 ns ramps centred on each edge, so the half-rail crossing is exact."""
    points = [(0.0, start_level)]
    level = start_level
    for when, new in sorted(edges):
        points += [(when - EDGE / 2, level), (when + EDGE / 2, new)]
        level = new
    points.append((4e-6, level))
    return " ".join(f"{time:.12g} {value * RAIL:.6g}" for time, value in points)


def phases(td=(100e-9,) * 3, ph2_after_strobe=2e-9, gap_on=(7e-9,) * 3, gap_off=(3e-9,) * 3,
           ph1_late=(), ph2_stuck_after=None):
    """Edges of CLK, STROBE, PH1 and PH2 for three clocks, as the stimulus clock runs."""
    clk = [(0.5e-6, 0)]
    strobe = []
    ph1 = [(0.503e-6, 0)]
    ph2 = [(0.506e-6, 1)]
    for index, rise in enumerate(CLOCKS):
        fall = rise + 0.5e-6
        strobe_fall = rise + td[index]
        ph2_fall = strobe_fall + ph2_after_strobe
        ph1_rise = max(strobe_fall, ph2_fall) + gap_on[index]
        if index in ph1_late:
            ph1_rise = fall + 10e-9
        clk += [(rise, 1), (fall, 0)]
        strobe += [(rise + 5e-9, 1), (strobe_fall, 0)]
        ph1 += [(ph1_rise, 1), (fall + 3e-9, 0)]
        ph2 += [(ph2_fall, 0)]
        if ph2_stuck_after is None or index < ph2_stuck_after:
            ph2 += [(fall + 3e-9 + gap_off[index], 1)]
    return {"clk": pwl(1, clk), "strobe": pwl(0, strobe), "ph1": pwl(1, ph1), "ph2": pwl(0, ph2)}


def measure(tmp_path, waves):
    lines = ["Clock generator timing measurement on drawn phases", f"vsupply vdd 0 {RAIL}"]
    lines += [f"v{name} {name} 0 pwl({points})" for name, points in waves.items()]
    lines += [control_block(), ".end"]
    deck = tmp_path / "phases.sp"
    deck.write_text("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                         text=True, timeout=60)
    figures = {}
    for name, value in re.findall(r"^(\w+_ns) = (\S+)$", run.stdout, re.MULTILINE):
        figures.setdefault(name, []).append(float(value))
    return figures


def test_known_gaps_and_td(tmp_path):
    figures = measure(tmp_path, phases())
    assert figures["td_ns"] == pytest.approx([100, 100], abs=0.05)
    assert figures["gap_min_ns"] == pytest.approx([3], abs=0.05)
    assert figures["gap_max_ns"] == pytest.approx([7], abs=0.05)


def test_gaps_in_the_other_order(tmp_path):
    figures = measure(tmp_path, phases(gap_on=(3e-9,) * 3, gap_off=(7e-9,) * 3))
    assert figures["gap_min_ns"] == pytest.approx([3], abs=0.05)
    assert figures["gap_max_ns"] == pytest.approx([7], abs=0.05)


def test_both_ends_of_td(tmp_path):
    figures = measure(tmp_path, phases(td=(100e-9, 140e-9, 70e-9)))
    assert sorted(figures["td_ns"]) == pytest.approx([70, 140], abs=0.05)


def test_gap_counts_from_the_later_of_strobe_and_ph2(tmp_path):
    # PH2 falls 4 ns before STROBE, so PH1's gap runs from STROBE and reads 6 ns, not 10.
    figures = measure(tmp_path, phases(ph2_after_strobe=-4e-9, gap_on=(6e-9,) * 3,
                                       gap_off=(9e-9,) * 3))
    assert figures["gap_min_ns"] == pytest.approx([6], abs=0.05)
    assert figures["gap_max_ns"] == pytest.approx([9], abs=0.05)


def test_overlap_reads_negative(tmp_path):
    figures = measure(tmp_path, phases(gap_on=(7e-9, -2e-9, 7e-9)))
    assert figures["gap_min_ns"] == pytest.approx([-2], abs=0.05)


def test_phase_that_stops_prints_no_figure(tmp_path):
    figures = measure(tmp_path, phases(ph2_stuck_after=1))
    assert figures == {}


def test_phase_in_the_wrong_half_prints_no_figure(tmp_path):
    figures = measure(tmp_path, phases(ph1_late=(2,)))
    assert figures == {}
