"""Zero crossing of the extracted divider with each group of its coupling capacitors scaled."""

import sys
from dataclasses import dataclass
from pathlib import Path

from baftrip.layout_shift import ShiftError, run
from baftrip.model_bench import inputs_text
from baftrip.netlist_caps import (NetlistError, bottom_plate_kinds, parse_elements, read_file, spice_number,
                                  subcircuit_lines)

DECK = "divider_zero.sp"
FACTORS = {"minus20": 0.8, "plus20": 1.2}
TOP_PLATES = ("XP", "XN")
CLOCKS = {"ph1", "ph1b", "ph2", "ph2b"}

# Group key (also the run folder), what it joins
GROUPS = {
    "own_ca": "XP-BAP, XN-BAN",
    "own_cb": "XP-BBP, XN-BBN",
    "other_ca": "XP-BAN, XN-BAP",
    "other_cb": "XP-BBN, XN-BBP",
    "vss": "top plate to VSS",
    "vdd_vref": "top plate to VDD or VREF",
    "clocks": "top plate to PH1, PH1B, PH2, PH2B",
    "xp_xn": "XP-XN",
    "top_other": "top plate to any other net",
    "no_top": "no top plate",
}


@dataclass
class Capacitor:
    line: int
    name: str
    nodes: tuple
    value: float


def read_capacitors(lines):
    found = []
    for number, line in enumerate(lines):
        words = line.split()
        if not words or words[0][0].lower() != "c":
            continue
        where = f"line {number + 1} '{line.strip()}'"
        if len(words) != 4:
            raise NetlistError(f"{where} is not a capacitor 'name node node value'")
        if number + 1 < len(lines) and lines[number + 1].startswith("+"):
            raise NetlistError(f"{where} is continued on the next line")
        value = spice_number(words[3])
        if value < 0:
            raise NetlistError(f"{where} is negative")
        found.append(Capacitor(number, words[0], (words[1], words[2]), value))
    return found


def bottom_plates(text):
    """Each top plate's own Ca and Cb bottom plates, from its MIM units and their switches."""
    ports, lines = subcircuit_lines(text, "bor_divider")
    elements = parse_elements(lines)
    upper = {port.upper(): port for port in ports}
    if not all(plate in upper for plate in TOP_PLATES):
        raise NetlistError("bor_divider has no ports XP and XN")

    units = {}
    for element in elements:
        if element.model == "cap_cmim" and len(element.nodes) == 2:
            key = tuple(element.nodes)
            units[key] = units.get(key, 0) + 1

    sides = {}
    for plate in TOP_PLATES:
        joined = {bottom: count for (top, bottom), count in units.items() if top == upper[plate]}
        kinds = bottom_plate_kinds(elements, joined)
        own = {}
        for kind in "ab":
            banks = [bottom for bottom in joined if kinds.get(bottom) == kind]
            if not banks:
                raise NetlistError(f"no C{kind} bank on {plate}")
            own[kind] = max(banks, key=joined.get).lower()
        sides[plate.lower()] = own
    if sides["xp"]["a"] == sides["xn"]["a"] or sides["xp"]["b"] == sides["xn"]["b"]:
        raise NetlistError("XP and XN share a bottom plate")
    return sides


def group_of(capacitor, sides):
    first, second = (node.lower() for node in capacitor.nodes)
    if first == second:
        raise NetlistError(f"{capacitor.name} joins {capacitor.nodes[0]} to itself")
    if first in sides and second in sides:
        return "xp_xn"
    if second in sides:
        first, second = second, first
    if first not in sides:
        return "no_top"

    own = sides[first]
    other = sides["xn" if first == "xp" else "xp"]
    kinds = {own["a"]: "own_ca", own["b"]: "own_cb", other["a"]: "other_ca", other["b"]: "other_cb",
             "vss": "vss", "vdd": "vdd_vref", "vref": "vdd_vref"}
    kinds.update({clock: "clocks" for clock in CLOCKS})
    return kinds.get(second, "top_other")


def group_capacitors(text):
    """Every coupling capacitor of the netlist in exactly one group, empty groups included."""
    sides = bottom_plates(text)
    groups = {key: [] for key in GROUPS}
    for capacitor in read_capacitors(text.splitlines()):
        groups[group_of(capacitor, sides)].append(capacitor)
    return groups


def scaled_text(text, capacitors, factor):
    lines = text.splitlines()
    for capacitor in capacitors:
        first, second = capacitor.nodes
        lines[capacitor.line] = f"{capacitor.name} {first} {second} {capacitor.value * factor:.6e}"
    return "\n".join(lines) + "\n"


def format_table(groups, reference, zeros):
    """Markdown table of every group; zeros maps (group, factor key) to the zero in volts."""
    rows = [f"Unscaled zero: {reference:.5f} V", "",
            "| Group | Joins | Total (fF) | Zero at -20% (V) | Zero at +20% (V) | Shift at -20% (mV) | Shift at +20% (mV) |",
            "| --- | --- | --- | --- | --- | --- | --- |"]
    for key, joins in GROUPS.items():
        members = groups[key]
        total = sum(capacitor.value for capacitor in members) * 1e15
        if not members:
            rows.append(f"| {key} | {joins} | 0 | empty | empty | empty | empty |")
            continue
        low, high = (zeros[(key, factor)] for factor in FACTORS)
        rows.append(f"| {key} | {joins} | {total:.2f} | {low:.5f} | {high:.5f} | "
                    f"{(low - reference) * 1e3:+.2f} | {(high - reference) * 1e3:+.2f} |")
    return "\n".join(rows) + "\n"


def zero(folder, name, header, netlist):
    return run(folder, name, DECK, inputs_text(header.resolve(), netlist.resolve(), {}), "zero_v")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m baftrip.divider_coupling EXTRACTED_NETLIST CORNER_HEADER FOLDER", file=sys.stderr)
        return 2
    netlist, header, folder = (Path(word) for word in argv)

    try:
        text = read_file(netlist)
        if not header.is_file():
            raise NetlistError(f"{header} is missing")
        groups = group_capacitors(text)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "divider_coupling.md").unlink(missing_ok=True)
        reference = zero(folder, "unscaled", header, netlist)
        zeros = {}
        for key, members in groups.items():
            if not members:
                continue
            for factor_key, factor in FACTORS.items():
                name = f"{key}_{factor_key}"
                copy = folder / name / "bor_divider.spice"
                copy.parent.mkdir(parents=True, exist_ok=True)
                copy.write_text(scaled_text(text, members, factor))
                zeros[(key, factor_key)] = zero(folder, name, header, copy)
                print(f"# {name}: zero_v = {zeros[(key, factor_key)]:.5f}", flush=True)
    except (NetlistError, ShiftError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    table = format_table(groups, reference, zeros)
    (folder / "divider_coupling.md").write_text(table)
    print(table, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
