"""Divider capacitances read from the netlist that a bench simulates."""

import math
import re
from dataclasses import dataclass
from pathlib import Path


class NetlistError(Exception):
    """The netlist lacks a block, a bank or a value that the model needs."""


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """A SPICE number such as 3u, 1.2e-15 or 10meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-zA-Z]*", text.strip())
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    value = float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise NetlistError(f"'{text}' is not finite")
    return value


def subcircuit_lines(text, name):
    """The element lines of one subcircuit, with continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    body = None
    for line in joined:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            body = []
            ports = words[2:]
            continue
        if body is not None:
            if keyword == ".ends":
                return ports, body
            if not keyword.startswith("*"):
                body.append(words)
    raise NetlistError(f"no complete subcircuit {name}")


@dataclass
class Element:
    kind: str
    nodes: list
    model: str
    params: dict


def parse_elements(lines):
    found = []
    for words in lines:
        letter = words[0][0].lower()
        params = {}
        plain = []
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                params[key.lower()] = value
            else:
                plain.append(word)
        if letter == "c":
            if len(plain) < 3:
                raise NetlistError(f"capacitor line '{' '.join(words)}' has no value")
            found.append(Element("c", plain[:2], "", {"c": plain[2]}))
        elif letter == "x":
            found.append(Element("x", plain[:-1], plain[-1].lower(), params))
    return found


@dataclass
class Divider:
    """Capacitances of the divider as the preamplifier sees them, per side and averaged.

    Ca and Cb are the effective banks: each top plate's capacitance to its own bank's bottom
    plate, less its coupling to the other side's bank of that kind, which moves the opposite way.
    A clock line that swings with the rail between sampling and compare acts on a top plate as a
    bank of the Ca kind does, so its coupling counts in Ca with the sign of its swing.
    CT is the differential load of one top plate, with the coupling between the plates counted
    twice because they move in opposite directions.
    """

    ca: float
    cb: float
    ct: float
    ca_units: int
    cb_units: int
    ca_unit_part: float
    cb_unit_part: float
    unit_geometry: tuple
    sides: dict


def unit_geometries(text, name="bor_divider"):
    """Every (w, l) of cap_cmim in the divider, in metres."""
    _, lines = subcircuit_lines(text, name)
    shapes = set()
    for element in parse_elements(lines):
        if element.model == "cap_cmim":
            try:
                shapes.add((spice_number(element.params["w"]), spice_number(element.params["l"])))
            except KeyError:
                raise NetlistError("a cap_cmim has no w or l") from None
    if not shapes:
        raise NetlistError(f"{name} holds no cap_cmim")
    return sorted(shapes)


# Clock lines by their swing from PH1 to PH2, in units of the rail
CLOCK_SWINGS = {"PH1": -1, "PH1B": +1, "PH2": +1, "PH2B": -1}


def bottom_plate_kinds(elements, bottoms, supply="VDD", reference="VREF"):
    """Which bottom plates are Ca (switched to the rail) and which Cb (switched to VREF)."""
    kinds = {}
    for bottom in bottoms:
        others = set()
        for element in elements:
            if element.kind == "x" and element.model.startswith("sg13_lv_") and bottom in element.nodes[:3:2]:
                drain, _, source = element.nodes[:3]
                others.add(source if drain == bottom else drain)
        if supply.lower() in {node.lower() for node in others}:
            kinds[bottom] = "a"
        elif reference.lower() in {node.lower() for node in others}:
            kinds[bottom] = "b"
    return kinds


def read_divider(text, unit_capacitance, extra_loads=None, name="bor_divider"):
    """Ca, Cb and CT of the divider subcircuit in text.

    unit_capacitance maps each (w, l) to the unit's capacitance at the corner. extra_loads holds
    further capacitance on XP and XN, such as the preamplifier's extracted input wiring.
    """
    ports, lines = subcircuit_lines(text, name)
    elements = parse_elements(lines)
    # In the core's flat extraction XP, XN and the clock lines are inner nets, not ports
    upper = {node.upper(): node for element in elements for node in element.nodes}
    upper.update({port.upper(): port for port in ports})
    if "XP" not in upper or "XN" not in upper:
        raise NetlistError(f"{name} has no nets XP and XN")
    top = {"p": upper["XP"], "n": upper["XN"]}

    pairs = {}
    units = {}
    unit_value = {}

    def add(first, second, value, is_unit=False, shape=None):
        if value < 0 or not math.isfinite(value):
            raise NetlistError(f"capacitance {value} between {first} and {second} is not physical")
        if first == second:
            return
        key = frozenset((first, second))
        pairs[key] = pairs.get(key, 0.0) + value
        if is_unit:
            units[key] = units.get(key, 0) + 1
            unit_value[key] = unit_value.get(key, 0.0) + value

    for element in elements:
        if element.kind == "c":
            add(element.nodes[0], element.nodes[1], spice_number(element.params["c"]))
        elif element.model == "cap_cmim":
            shape = (spice_number(element.params["w"]), spice_number(element.params["l"]))
            if shape not in unit_capacitance:
                raise NetlistError(f"no unit capacitance for cap_cmim w={shape[0]:g} l={shape[1]:g}")
            add(element.nodes[0], element.nodes[1], unit_capacitance[shape], True, shape)

    for side, load in (extra_loads or {}).items():
        if load < 0 or not math.isfinite(load):
            raise NetlistError(f"extra load {load} on {side} is not physical")

    def between(first, second):
        return pairs.get(frozenset((first, second)), 0.0)

    bottoms = set()
    for key in units:
        for node in key:
            if node not in top.values():
                bottoms.add(node)
    kinds = bottom_plate_kinds(elements, bottoms)

    sides = {}
    for side, plate in top.items():
        own = {"a": None, "b": None}
        for bottom, kind in kinds.items():
            count = units.get(frozenset((plate, bottom)), 0)
            if count and (own[kind] is None or count > units.get(frozenset((plate, own[kind])), 0)):
                own[kind] = bottom
        if own["a"] is None or own["b"] is None:
            raise NetlistError(f"no Ca or Cb bank found on {plate}")
        total = sum(value for key, value in pairs.items() if plate in key)
        total += (extra_loads or {}).get(side, 0.0)
        sides[side] = {"plate": plate, "bottom_a": own["a"], "bottom_b": own["b"], "total": total,
                       "units_a": units.get(frozenset((plate, own["a"])), 0),
                       "units_b": units.get(frozenset((plate, own["b"])), 0),
                       "unit_a": unit_value.get(frozenset((plate, own["a"])), 0.0),
                       "unit_b": unit_value.get(frozenset((plate, own["b"])), 0.0)}

    positive, negative = sides["p"], sides["n"]
    if positive["bottom_a"] == negative["bottom_a"] or positive["bottom_b"] == negative["bottom_b"]:
        raise NetlistError("XP and XN share a bottom plate")
    # CaP falls with the rail at compare and CaN rises
    falling = {"p": 1, "n": -1}
    for side, other in (("p", negative), ("n", positive)):
        own = sides[side]
        own["ca"] = between(own["plate"], own["bottom_a"]) - between(own["plate"], other["bottom_a"])
        own["cb"] = between(own["plate"], own["bottom_b"]) - between(own["plate"], other["bottom_b"])
        own["clock"] = sum(-swing * falling[side] * between(own["plate"], upper[line])
                           for line, swing in CLOCK_SWINGS.items() if line in upper)
        own["ca"] += own["clock"]

    coupling = between(top["p"], top["n"])
    ca = 0.5 * (positive["ca"] + negative["ca"])
    cb = 0.5 * (positive["cb"] + negative["cb"])
    ct = 0.5 * (positive["total"] + negative["total"]) + coupling
    if min(ca, cb, ct) <= 0:
        raise NetlistError(f"Ca {ca:g}, Cb {cb:g} or CT {ct:g} is not positive")
    shapes = unit_geometries(text, name)
    return Divider(ca, cb, ct, positive["units_a"] + negative["units_a"], positive["units_b"] + negative["units_b"],
                   0.5 * (positive["unit_a"] + negative["unit_a"]), 0.5 * (positive["unit_b"] + negative["unit_b"]),
                   shapes[0], sides)


def input_wiring(text, name="bor_preamp"):
    """Extracted capacitance on the preamplifier's inputs, which load the top plates."""
    ports, lines = subcircuit_lines(text, name)
    loads = {"p": 0.0, "n": 0.0}
    for element in parse_elements(lines):
        if element.kind != "c":
            continue
        value = spice_number(element.params["c"])
        if value < 0:
            raise NetlistError(f"negative capacitance {value} in {name}")
        nodes = {node.upper() for node in element.nodes}
        if nodes == {"INP", "INN"}:
            continue
        if "INP" in nodes:
            loads["p"] += value
        if "INN" in nodes:
            loads["n"] += value
    return loads


def read_file(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    return path.read_text(errors="replace")
