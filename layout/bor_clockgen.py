# Clock generator of Baftrip drawn from the SG13G2 PCells
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import IDENTITY, LAYERS, MIRROR, centred, label, place, rect, via_stack, write  # noqa: E402

# Clock generator floorplan
# One row of gates, PMOS below and NMOS above a routing channel of five Metal2 tracks, between
# the VDD rail on the south side and the VSS rail on the north side. Every gate is one column
# or two, with its input tapped at x + 0.15 and its output at the right-hand strip. The td
# resistor and its capacitor stand north of the VSS rail, beside the four delay units in two
# rows of two. The MIM plates of the lower row come down to Metal3 in one band just south of
# it, and those of the upper row in the space between the rows.

CLOCK_PADS = {"Metal1": (0.21, 0.29), "Metal2": (0.29, 0.22), "Metal3": (0.22, 0.29),
              "Metal4": (0.39, 0.39), "Metal5": (0.39, 0.39)}
TRACK_WIDTH = 0.22
PITCH = 0.42

VDD_RAIL = (-3.1, -2.5)
NTAP = (-3.0, -2.6)
WELL_BOTTOM = -3.4
PMOS_TOP = 0.0
PAD_Y = 0.4
TRACKS = [0.95 + 0.46 * k for k in range(5)]
NMOS_BOTTOM = 3.5
VSS_RAIL = (5.2, 5.8)
PTAP = (5.3, 5.7)
ISLAND_Y = 6.88
MIM_Y = 8.0
RESISTOR = (2.0, 7.4)
HOLD_CAP_X = 10.5
# The hold capacitor runs north past the delay units, beside the rppd resistor's 33 um legs.
HOLD_CAP_HEIGHT = 35.0
DELAY_UNIT = 8.0
DELAY_GAP = 1.2
SOUTH = -3.5
WEST = -0.9

# Gates of the input buffer, td and strobe, west to east
# Each column: kind, input, output, channel length, NMOS width, PMOS width.
# A NOR is a column "nor_a" (series PMOS to VDD, its NMOS output a stub) and "nor_b"; a NAND
# is "nand_b" (series NMOS to VSS, its PMOS output a stub) and "nand_a".
FRONT = [
    ("inv", "CLK", "CKB0", 0.13, 0.5, 1.0),
    ("inv", "CKB0", "CK", 0.13, 1.0, 2.0),
    ("inv", "CK", "CKB", 0.13, 0.5, 1.0),
    ("nmos", "CKB", "DRAMP", 0.13, 1.0, 0.0),
    ("inv", "DRAMP", "DSLOW", 1.0, 0.3, 0.6),
    ("inv", "DSLOW", "DGOOD", 0.13, 0.5, 1.0),
    ("inv", "DGOOD", "DGOODB", 0.13, 0.5, 1.0),
    ("nor_a", "DGOODB", "ADONE", 0.13, 0.5, 1.0),
    ("nor_b", "CKB", "ADONE", 0.13, 0.5, 1.0),
    ("inv", "ADONE", "ADONEB", 0.13, 0.5, 1.0),
    ("nor_a", "CKB", "STROBE0", 0.13, 0.5, 1.0),
    ("nor_b", "ADONE", "STROBE0", 0.13, 0.5, 1.0),
    ("inv", "STROBE0", "STROBEB", 0.13, 0.5, 1.0),
    ("inv", "STROBEB", "STROBE", 0.13, 1.0, 2.0),
    ("nand_b", "ADONE", "PH1EB", 0.13, 1.0, 1.0),
    ("nand_a", "P1", "PH1EB", 0.13, 1.0, 1.0),
    ("inv", "PH1EB", "PH1E", 0.13, 1.0, 2.0),
]
# The PH1 half, outer end first. The PH2 half is its mirror image about the axis.
HALF = [
    ("nor_a", "ADONEB", "P1", 0.13, 0.5, 1.0),
    ("nor_b", "PH2", "P1", 0.13, 0.5, 1.0),
    ("inv", "P1", "P1D1", 1.0, 0.3, 0.6),
    ("inv", "P1D1", "P1D2", 1.0, 0.3, 0.6),
    ("inv", "P1D2", "PH1B0", 0.13, 0.5, 1.0),
    ("inv", "PH1B0", "PH1", 0.13, 1.0, 2.0),
    ("inv", "PH1", "PH1B", 0.13, 1.0, 2.0),
]
MIRRORED = {"ADONEB": "ADONE", "PH2": "PH1", "P1": "P2", "P1D1": "P2D1", "P1D2": "P2D2",
            "PH1B0": "PH2B0", "PH1": "PH2", "PH1B": "PH2B"}
# PH1 and PH2 cross to the far NOR on tracks of equal length on either side of ADONE, which
# runs the whole row. With PH1 beside ADONE and PH2 a track away, PH1 carried 1 fF more.
TRACK = {
    "CKB0": 0, "CK": 0, "DRAMP": 0, "DSLOW": 0, "DGOOD": 0, "DGOODB": 0, "STROBE0": 0,
    "STROBEB": 0, "STROBE": 0, "PH1EB": 0, "PH1E": 0, "P1D1": 0, "P1D2": 0, "PH1B0": 0,
    "PH1B": 0, "P2D1": 0, "P2D2": 0, "PH2B0": 0, "PH2B": 0,
    "CLK": 1, "ADONEB": 1, "PH2": 1,
    "ADONE": 2,
    "CKB": 3, "PH1": 3,
    "P1": 4, "P2": 4,
}
SPACER = 2.6


def column_width(length):
    return length + 0.68 + PITCH


def clock_via1(cell, x, y):
    via_stack(cell, x, y, "Metal1", "Metal2", CLOCK_PADS)


def clock_via2(cell, x, y):
    via_stack(cell, x, y, "Metal2", "Metal3", CLOCK_PADS)


def draw_column(cell, x0, column, trans, pins):
    # One gate column; pins collects (net, role, x, y where its Metal1 ends) in cell coordinates
    kind, gate_net, out_net, length, wn, wp = column
    a, b = 0.15, length + 0.53
    device = {"l": f"{length}u", "ng": "1"}

    def at(x, y):
        point = trans * db.DPoint(x0 + x, y)
        return point.x, point.y

    def strip(x, y1, y2):
        rect(cell, "Metal1", x0 + x - 0.08, y1, x0 + x + 0.08, y2, trans)

    # Devices
    if wp:
        place(cell, "pmos", dict(device, w=f"{wp}u"), trans * db.DTrans(x0, PMOS_TOP - wp))
    place(cell, "nmos", dict(device, w=f"{wn}u"), trans * db.DTrans(x0, NMOS_BOTTOM))
    pmos_bottom, nmos_top = PMOS_TOP - wp, NMOS_BOTTOM + wn

    # Gate through the channel, tapped over the source side
    poly_bottom = PMOS_TOP if wp else PAD_Y
    rect(cell, "GatPoly", x0 + 0.34, poly_bottom, x0 + 0.34 + length, NMOS_BOTTOM, trans)
    rect(cell, "GatPoly", x0, PAD_Y - 0.15, x0 + 0.34 + length, PAD_Y + 0.15, trans)
    centred(cell, "Cont", x0 + a, PAD_Y, 0.16, 0.16, trans)
    rect(cell, "Metal1", x0 + a - 0.105, PAD_Y - 0.13, x0 + a + 0.105, PAD_Y + 0.13, trans)
    pins.append((gate_net, "in", *at(a, PAD_Y - 0.13)))

    # Sources to the rails
    if kind != "nor_b" and wp:
        strip(a, VDD_RAIL[1], pmos_bottom)
    if kind != "nand_a":
        strip(a, nmos_top, VSS_RAIL[0])

    # Outputs
    if kind in ("inv", "nor_b", "nand_a"):
        strip(b, PMOS_TOP, NMOS_BOTTOM)
        pins.append((out_net, "out", *at(b, PMOS_TOP)))
    elif kind in ("nor_a", "nmos"):
        pins.append((out_net, "stub", *at(b, NMOS_BOTTOM)))
    else:
        pins.append((out_net, "stub", *at(b, PMOS_TOP)))

    # Series nodes to the next column
    reach = column_width(length) + a
    if kind == "nor_a":
        strip(b, pmos_bottom - 0.36, pmos_bottom)
        strip(reach, pmos_bottom - 0.36, pmos_bottom)
        rect(cell, "Metal1", x0 + b - 0.08, pmos_bottom - 0.36, x0 + reach + 0.08,
             pmos_bottom - 0.16, trans)
    if kind == "nand_b":
        strip(b, nmos_top, nmos_top + 0.36)
        strip(reach, nmos_top, nmos_top + 0.36)
        rect(cell, "Metal1", x0 + b - 0.08, nmos_top + 0.16, x0 + reach + 0.08,
             nmos_top + 0.36, trans)
    return x0 + column_width(length)


def draw_channel(cell, pins, reach):
    # Each net on its own track, tapped by a Metal1 stub from every pin
    nets = {}
    for net, _, x, y in pins:
        nets.setdefault(net, []).append((x, y))
    for net, taps in nets.items():
        track = TRACKS[TRACK[net]]
        xs = [x for x, _ in taps] + reach.get(net, [])
        rect(cell, "Metal2", min(xs) - 0.145, track - TRACK_WIDTH / 2, max(xs) + 0.145,
             track + TRACK_WIDTH / 2)
        for x, y in taps:
            rect(cell, "Metal1", x - 0.105, min(y, track - 0.145), x + 0.105,
                 max(y, track + 0.145))
            clock_via1(cell, x, track)
    return nets


def draw_clockgen(layout):
    cell = layout.create_cell("bor_clockgen")
    pins = []

    # Front gates, then the two halves
    x = 0.0
    for column in FRONT:
        x = draw_column(cell, x, column, IDENTITY, pins)
    half_start = x + SPACER
    axis = half_start + sum(column_width(column[3]) for column in HALF) - PITCH / 2
    x = half_start
    starts = []
    for column in HALF:
        starts.append(x)
        x = draw_column(cell, x, column, IDENTITY, pins)
    flip = db.DTrans(MIRROR, 2 * axis, 0)
    for x0, column in zip(starts, HALF):
        kind, gate_net, out_net = column[:3]
        mirrored = (kind, MIRRORED[gate_net], MIRRORED[out_net]) + column[3:]
        draw_column(cell, x0, mirrored, flip, pins)
    east = 2 * axis - half_start + 0.9

    # Channel
    # Single-pin nets reach out to a Metal2 length of at least 0.66 um for its minimum area.
    outputs = {net: x for net, role, x, _ in pins if role == "out"}
    reach = {"CLK": [-0.3], "STROBE": [outputs["STROBE"] + 0.5],
             "PH1E": [outputs["PH1E"] + 0.5], "PH1B": [outputs["PH1B"] - 0.5],
             "PH2B": [outputs["PH2B"] + 0.5]}
    nets = draw_channel(cell, pins, reach)

    # Wells, taps and rails
    left_pmos, right_pmos = -0.18, east - 0.9 + 0.18
    rect(cell, "NWell", left_pmos - 0.6, WELL_BOTTOM, right_pmos + 0.6, PMOS_TOP + 0.31)
    rect(cell, "pSD", left_pmos, PMOS_TOP - 2.3, right_pmos, PMOS_TOP + 0.3)
    for (low, high), (rail_low, rail_high), implant in ((NTAP, VDD_RAIL, False),
                                                         (PTAP, VSS_RAIL, True)):
        rect(cell, "Activ", left_pmos, low, right_pmos, high)
        if implant:
            rect(cell, "pSD", left_pmos - 0.1, low - 0.1, right_pmos + 0.1, high + 0.1)
        contact = left_pmos + 0.2
        while contact + 0.2 <= right_pmos:
            centred(cell, "Cont", contact, (low + high) / 2, 0.16, 0.16)
            contact += 0.4
        rect(cell, "Metal1", WEST, rail_low, east, rail_high)

    # td resistor and hold capacitor
    resistor_x, resistor_y = RESISTOR
    place(cell, "rppd", {"w": "0.5u", "l": "33u", "b": "11"},
          db.DTrans(resistor_x, resistor_y))
    place(cell, "cmim", {"w": "14u", "l": f"{HOLD_CAP_HEIGHT}u"}, db.DTrans(HOLD_CAP_X, MIM_Y))

    # Delay capacitors, PH1 half west of the axis and PH2 half east of it
    # The upper unit's island sits between the rows, with its TopMetal1 strip kept 1.64 um
    # clear of the lower unit's top plate, and the upper row starts far enough above it for the
    # bottom plate's 0.6 um enclosure. The PCell's TopMetal1 inset changes with the unit's size.
    # Its Metal3 line runs north under the lower unit, where the VSS plate screens it.
    unit = layout.create_cell("cmim", "SG13_dev", {"w": "8u", "l": "8u"})
    plate_top_metal = unit.dbbox_per_layer(layout.layer(*LAYERS["TopMetal1"]))
    upper_island_y = MIM_Y + plate_top_metal.top + 1.64 + 0.63
    upper_y = upper_island_y + 1.12
    delay_rows = {"P1D1": MIM_Y, "P1D2": upper_y, "P2D1": MIM_Y, "P2D2": upper_y}
    delay_west = axis - DELAY_GAP / 2 - DELAY_UNIT
    for net, y in delay_rows.items():
        x = delay_west if net.startswith("P1") else axis + DELAY_GAP / 2
        place(cell, "cmim", {"w": "8u", "l": "8u"}, db.DTrans(x, y))

    # One bottom plate on VSS under every MIM, down to the rail on the axis
    # The plate is cut around the upper row's islands.
    islands = {"DRAMP": HOLD_CAP_X + 1.5}
    for net in delay_rows:
        xs = [x for x, _ in nets[net]]
        islands[net] = (min(xs) + max(xs)) / 2
    plate_left, plate_right = HOLD_CAP_X - 0.6, 2 * axis - delay_west + 0.6
    plate_top = upper_y + DELAY_UNIT + 0.6
    cut_bottom, cut_top = upper_island_y - 0.52, upper_island_y + 0.52
    cuts = sorted(islands[net] for net in ("P1D2", "P2D2"))
    rect(cell, "Metal5", plate_left, MIM_Y - 0.6, plate_right, cut_bottom)
    rect(cell, "Metal5", plate_left, cut_bottom, delay_west - 0.6, MIM_Y + HOLD_CAP_HEIGHT + 0.6)
    edges = [delay_west - 0.6] + [edge for x in cuts for edge in (x - 0.52, x + 0.52)] + [plate_right]
    for left, right in zip(edges[::2], edges[1::2]):
        rect(cell, "Metal5", left, cut_bottom, right, plate_top)
    for x in cuts:
        rect(cell, "Metal5", x - 0.52, cut_top, x + 0.52, plate_top)
    via_stack(cell, axis, MIM_Y - 0.3, "Metal3", "Metal5", CLOCK_PADS)
    rect(cell, "Metal3", axis - 0.11, sum(VSS_RAIL) / 2, axis + 0.11, MIM_Y - 0.3)
    via_stack(cell, axis, sum(VSS_RAIL) / 2, "Metal1", "Metal3", CLOCK_PADS)
    centred(cell, "Metal2", axis, sum(VSS_RAIL) / 2, 0.6, 0.3)

    # Top plates out to Metal5 islands just south of each MIM
    island_y = {net: upper_island_y if net in ("P1D2", "P2D2") else ISLAND_Y for net in islands}
    for net, island_x in islands.items():
        y = island_y[net]
        rect(cell, "TopMetal1", island_x - 0.82, y - 0.63, island_x + 0.82, y + MIM_Y - ISLAND_Y + 0.5)
        centred(cell, "Metal5", island_x, y, 0.62, 0.62)
        centred(cell, "TopVia1", island_x, y, 0.42, 0.42)
        via_stack(cell, island_x, y, "Metal3", "Metal5", CLOCK_PADS)

    # Channel up to the band on Metal3
    def north(net, x, y_top):
        track = TRACKS[TRACK[net]]
        clock_via2(cell, x, track)
        rect(cell, "Metal3", x - 0.11, track - 0.145, x + 0.11, y_top + 0.145)

    for net in ("P1D1", "P1D2", "P2D1", "P2D2", "DRAMP"):
        xs = [x for x, _ in nets[net]]
        x = (min(xs) + max(xs)) / 2
        y = island_y[net]
        north(net, x, y)
        rect(cell, "Metal3", min(x, islands[net]) - 0.11, y - 0.11, max(x, islands[net]) + 0.11, y + 0.11)

    # Resistor ends
    ck_end = (resistor_x + 0.25, resistor_y - 0.28)
    ramp_end = (resistor_x + 7.73, resistor_y - 0.32)
    for end_x, end_y in (ck_end, ramp_end):
        via_stack(cell, end_x, end_y, "Metal1", "Metal3", CLOCK_PADS)
        centred(cell, "Metal2", end_x, end_y, 0.6, 0.3)
    rect(cell, "Metal3", ramp_end[0] - 0.11, ISLAND_Y, ramp_end[0] + 0.11, ramp_end[1])
    north("CK", ck_end[0], ck_end[1])

    # Ports
    north_edge = max(MIM_Y + HOLD_CAP_HEIGHT + 0.6, plate_top)
    clk_x = nets["CLK"][0][0]
    north("CLK", clk_x, north_edge - 0.145)
    label(cell, "Metal3", "CLK", clk_x, north_edge - 0.1, 0.2)
    for net in ("STROBE", "PH1EB", "PH1E", "PH1", "PH1B", "PH2", "PH2B"):
        x = outputs[net]
        track = TRACKS[TRACK[net]]
        clock_via2(cell, x, track)
        rect(cell, "Metal3", x - 0.11, SOUTH, x + 0.11, track + 0.145)
        label(cell, "Metal3", net, x, SOUTH + 0.1, 0.2)
    label(cell, "Metal1", "VDD", WEST + 0.3, sum(VDD_RAIL) / 2, 0.2)
    label(cell, "Metal1", "VSS", WEST + 0.3, sum(VSS_RAIL) / 2, 0.2)

    # Origin at the south-west corner, for the floorplan
    cell.transform(db.DTrans(-WEST, -SOUTH))
    return cell

if __name__ == "__main__":
    write(draw_clockgen, "bor_clockgen")
