"""One deck run on a cell's extraction and on its schematic at the same corner, and the shift between them."""

import os
import re
import subprocess
import sys
from pathlib import Path

from baftrip import measure
from baftrip.model_bench import inputs_text, write_spiceinit

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench"
NETLIST = ROOT / "netlist"
INPUTS = "layout_shift.inputs"
CORE_BLOCKS = ["bor_bias", "bor_clockgen", "bor_clockwatch", "bor_divider", "bor_preamp", "bor_latch", "bor_core"]

# bench: deck, schematic files, figure name
BENCHES = {
    "divider": ("divider_zero.sp", ["bor_divider"], "zero_v"),
    "core": ("core_trip.sp", CORE_BLOCKS, "trip_v"),
}


class ShiftError(Exception):
    """A run failed or printed no figure."""


TROUBLE = ("timestep too small", "solution failed", "op failed", "could not be simulated")


def check_log(log):
    for line in log.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith("error") or any(words in lowered for words in TROUBLE):
            raise ShiftError(line.strip())


def meas_value(log, name):
    found = re.findall(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    if len(found) != 1:
        raise ShiftError(f"the log has {len(found)} values of {name}")
    return float(found[0])


def trip_value(place, log):
    names, needed, trip_figures = measure.BENCHES["trip"]
    try:
        waves = measure.read_waves(place / "trip.dat", names)
        events = measure.read_events(place / "ngspice.log", needed)
    except measure.WaveformError as error:
        raise ShiftError(str(error)) from None
    figures, misses = trip_figures(waves, events)
    if misses or "falling_v" not in figures:
        raise ShiftError("the bisection misses: " + "; ".join(misses))
    return figures["falling_v"]


def run(folder, view, deck, inputs, figure):
    place = folder / view
    place.mkdir(parents=True, exist_ok=True)
    write_spiceinit(place)
    (place / INPUTS).write_text(inputs)
    done = subprocess.run(["ngspice", "-b", str(BENCH / deck)], cwd=place, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (place / "ngspice.log").write_text(log)
    if done.returncode != 0:
        raise ShiftError(f"{view}: ngspice exited with {done.returncode}, see {view}/ngspice.log")
    try:
        check_log(log)
    except ShiftError as error:
        raise ShiftError(f"{view}: {error}, see {view}/ngspice.log") from None
    if figure == "trip_v":
        return trip_value(place, log)
    return meas_value(log, figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m baftrip.layout_shift {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    deck, blocks, figure = BENCHES[argv[0]]
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        extracted = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        print(f"error: the bench needs the SIGNOFF_ variables of a corner ({error})", file=sys.stderr)
        return 2

    schematics = [NETLIST / f"{block}.sp" for block in blocks]
    try:
        layout = run(folder, "extracted", deck, inputs_text(header, extracted, {}), figure)
        schematic = run(folder, "schematic", deck, inputs_text(header, schematics[0], {}, schematics[1:]), figure)
    except ShiftError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    shift = figure.replace("_v", "_shift_mv")
    print(f"{figure} = {layout:.6f}")
    print(f"schematic_{figure} = {schematic:.6f}")
    print(f"{shift} = {(layout - schematic) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
