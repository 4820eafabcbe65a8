# Divider, preamplifier and latch of Baftrip drawn from the SG13G2 PCells
import os

import klayout.db as db

# Layers and primitives

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN, TEXT = 2, 25
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUT_BELOW = {"Metal2": "Via1", "Metal3": "Via2", "Metal4": "Via3", "Metal5": "Via4"}
CUT = 0.19
IDENTITY = db.DTrans()
MIRROR = db.DTrans.M90


def layer(cell, name):
    return cell.layout().layer(*LAYERS[name])


def place(cell, device, params, trans=IDENTITY):
    pcell = cell.layout().create_cell(device, "SG13_dev", params)
    cell.insert(db.DCellInstArray(pcell.cell_index(), trans))


def rect(cell, name, x1, y1, x2, y2, trans=IDENTITY):
    box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(layer(cell, name)).insert(box.transformed(trans))


def centred(cell, name, x, y, width, height, trans=IDENTITY):
    rect(cell, name, x - width / 2, y - height / 2, x + width / 2, y + height / 2, trans)


def via_stack(cell, x, y, bottom, top, pads, trans=IDENTITY):
    first, last = METALS.index(bottom), METALS.index(top)
    for index in range(first, last + 1):
        metal = METALS[index]
        centred(cell, metal, x, y, *pads[metal], trans)
        if index > first:
            centred(cell, CUT_BELOW[metal], x, y, CUT, CUT, trans)


def label(cell, name, text, x, y, size, text_datatype=PIN, trans=IDENTITY):
    number = LAYERS[name][0]
    point = trans * db.DPoint(x, y)
    box = db.DBox(point.x - size / 2, point.y - size / 2, point.x + size / 2, point.y + size / 2)
    cell.shapes(cell.layout().layer(number, PIN)).insert(box)
    cell.shapes(cell.layout().layer(number, text_datatype)).insert(db.DText(text, point.x, point.y))


# Divider array plan
# Rows 0 to 9 are active, P and N in turn, and row -1, row 10 and columns -1 and 16 form the
# dummy ring. Every N unit sits at the point reflection of a P unit through the centre,
# (row, column) -> (9 - row, 15 - column).

DIVIDER_PITCH = 4.5
DIVIDER_ROW_PITCH = 4.5
DIVIDER_UNIT = 3.0
DIVIDER_ROWS, DIVIDER_COLUMNS = 10, 16
DIVIDER_ROW_SIDES = "PNPNPNPNPN"
DIVIDER_P_ROWS = [row for row in range(DIVIDER_ROWS) if DIVIDER_ROW_SIDES[row] == "P"]
DIVIDER_WIDTH = (DIVIDER_COLUMNS - 1) * DIVIDER_PITCH + DIVIDER_UNIT
DIVIDER_CENTRE_X = DIVIDER_WIDTH / 2

# 0.19 um cut with 0.1 um of metal on every side
DIVIDER_PADS = {metal: (0.39, 0.39) for metal in METALS}

# Ca columns of the P rows 0, 2, 4, 6, 8: a diagonal lattice of step 3 with offsets
# 1, 3, 2, 0, 1. It puts 25 Ca and 54 Cb on centroids 0.007 pitch apart, and three of the
# ten units beside the end dummies are Ca, close to the bank ratio.
CA_OFFSETS = [1, 3, 2, 0, 1]

# Row 4 ends at column 14 and row 5 starts at column 1. Both free places hold dummies on the
# top plate.
SPARE_P = (4, 15)
SPARE_N = (5, 0)

# Bottom-plate lines
# Every column carries all four bottom-plate nets on Metal4 from the lower ring row to the
# upper one. Each line then crosses every row gap once, and XP and XN see each net's lines
# equally, so their coupling drops out of V(XP) - V(XN).
BOTTOM_NET = {"CaP": "BAP", "CbP": "BBP", "CaN": "BAN", "CbN": "BBN"}
LINE_OFFSET = {"BAP": 0.1, "BBP": 0.8, "BBN": 2.2, "BAN": 2.9}
LINE_TOP = DIVIDER_ROWS * DIVIDER_ROW_PITCH + DIVIDER_UNIT

# Bottom-plate tracks on Metal3 under the array, supplies on Metal4, clocks on Metal3
DIVIDER_TRACK_Y = {"BAP": -7.0, "BBP": -8.2, "BAN": -9.4, "BBN": -10.6,
                   "VSS": -11.8, "VREF": -13.0, "VDD": -14.2}
DIVIDER_TRACK_LAYER = {"BAP": "Metal3", "BBP": "Metal3", "BAN": "Metal3", "BBN": "Metal3",
                       "VSS": "Metal4", "VREF": "Metal4", "VDD": "Metal4"}
DIVIDER_CLOCK_Y = {"PH1": -25.0, "PH1B": -26.2, "PH2": -27.4, "PH2B": -28.6}
DIVIDER_TRACK_LEFT, DIVIDER_TRACK_RIGHT = -1.0, DIVIDER_WIDTH + 1.0

# Top-plate strips, stubs and buses
STRIP_LOW, STRIP_HIGH = 0.24, 2.76
# The ring columns stand 0.75 um further out than the array pitch. Their bottom plates are
# tied to the top plate, and at the pitch each one coupled about 0.5 fF to the unit beside it.
RING_GAP = 0.75
RING_LEFT = -DIVIDER_PITCH - RING_GAP
STUB_END = RING_LEFT - 1.82
BUS_RIGHT = STUB_END - 1.68
BUS_LEFT = BUS_RIGHT - 2.5
BUS_TOP = 52.0

# Switches, left half for XP; the XN ones are their mirror images
DIVIDER_DEVICE_Y = -22.0
SWITCHES_P = [
    # name, device, w, l, Activ left x, left strip net, right strip net, gate
    ("XSAP1", "pmos", 2.0, 0.13, 3.0, "VDD", "BAP", "PH1B"),
    ("XSBP3", "pmos", 2.0, 0.13, 6.0, "VREF", "BBP", "PH2B"),
    ("XSAP2", "nmos", 2.0, 0.13, 12.0, "VSS", "BAP", "PH2"),
    ("XSBP1", "nmos", 2.0, 0.13, 15.0, "VSS", "BBP", "PH1"),
    ("XSBP2", "nmos", 4.0, 0.5, 18.0, "VREF", "BBP", "PH2"),
]
SWITCHES_N = [
    ("XSAN2", "pmos", 2.0, 0.13, 3.0, "VDD", "BAN", "PH2B"),
    ("XSBN2", "pmos", 2.0, 0.13, 6.0, "VREF", "BBN", "PH1B"),
    ("XSAN1", "nmos", 2.0, 0.13, 12.0, "VSS", "BAN", "PH1"),
    ("XSBN3", "nmos", 2.0, 0.13, 15.0, "VSS", "BBN", "PH2"),
    ("XSBN1", "nmos", 4.0, 0.5, 18.0, "VREF", "BBN", "PH1"),
]
DIVIDER_NTAP_X, DIVIDER_PTAP_X = 0.5, 9.5


def bank_map():
    banks = {}
    for row, offset in zip(DIVIDER_P_ROWS, CA_OFFSETS):
        ca_columns = {offset + 3 * step for step in range(5)}
        for column in range(DIVIDER_COLUMNS):
            if (row, column) == SPARE_P:
                continue
            banks[(row, column)] = "CaP" if column in ca_columns else "CbP"
    for (row, column), bank in list(banks.items()):
        banks[(DIVIDER_ROWS - 1 - row, DIVIDER_COLUMNS - 1 - column)] = bank.replace("P", "N")
    return banks


def unit_origin(row, column):
    if column < 0:
        return column * DIVIDER_PITCH - RING_GAP, row * DIVIDER_ROW_PITCH
    if column >= DIVIDER_COLUMNS:
        return column * DIVIDER_PITCH + RING_GAP, row * DIVIDER_ROW_PITCH
    return column * DIVIDER_PITCH, row * DIVIDER_ROW_PITCH


def draw_divider_array(cell):
    banks = bank_map()

    for row in range(-1, DIVIDER_ROWS + 1):
        for column in range(-1, DIVIDER_COLUMNS + 1):
            x, y = unit_origin(row, column)
            place(cell, "cmim", {"w": "3u", "l": "3u"}, db.DTrans(x, y))

    # Active units down to their column line
    for (row, column), bank in banks.items():
        x, y = unit_origin(row, column)
        for dy in (-0.205, 0.205):
            line_x = x + LINE_OFFSET[BOTTOM_NET[bank]]
            via_stack(cell, line_x, y + 1.5 + dy, "Metal4", "Metal5", DIVIDER_PADS)

    # Column lines down to their tracks
    for column in range(DIVIDER_COLUMNS):
        for net, offset in LINE_OFFSET.items():
            x = column * DIVIDER_PITCH + offset
            rect(cell, "Metal4", x - 0.2, DIVIDER_TRACK_Y[net] - 0.3, x + 0.2, LINE_TOP)
            via_stack(cell, x, DIVIDER_TRACK_Y[net], "Metal3", "Metal4", DIVIDER_PADS)

    # Dummy ring rows on VSS
    ring_right = DIVIDER_WIDTH - RING_LEFT
    for row in (-1, DIVIDER_ROWS):
        line_y = row * DIVIDER_ROW_PITCH + 1.5
        rect(cell, "Metal3", RING_LEFT + 0.3, line_y - 0.3, ring_right - 0.3, line_y + 0.3)
        for column in range(-1, DIVIDER_COLUMNS + 1):
            x, _ = unit_origin(row, column)
            via_stack(cell, x + 1.5, line_y, "Metal3", "Metal5", DIVIDER_PADS)

    # Ring rows to the VSS track, on Metal3 up the centre and Metal4 below the array
    ring_low, ring_high = -DIVIDER_ROW_PITCH + 1.5, DIVIDER_ROWS * DIVIDER_ROW_PITCH + 1.5
    centre = DIVIDER_CENTRE_X
    rect(cell, "Metal3", centre - 0.3, ring_low, centre + 0.3, ring_high)
    via_stack(cell, centre, ring_low, "Metal3", "Metal4", DIVIDER_PADS)
    rect(cell, "Metal4", centre - 0.2, DIVIDER_TRACK_Y["VSS"], centre + 0.2, ring_low)

    # Spare dummies share the plate of the ring dummy beside them
    for row, column in (SPARE_P, SPARE_N):
        x, y = unit_origin(row, column)
        low, high = y - 0.6, y + DIVIDER_UNIT + 0.6
        if column == DIVIDER_COLUMNS - 1:
            rect(cell, "Metal5", x + DIVIDER_UNIT, low, ring_right - DIVIDER_UNIT, high)
        else:
            rect(cell, "Metal5", RING_LEFT + DIVIDER_UNIT, low, x, high)

    # Top-plate strips on TopMetal1
    # Every row strip runs over the ring dummies at both ends and ties their bottom plates to
    # itself through a TopVia1 outside the MIM, so that they are shorted and LVS drops them.
    for row in range(-1, DIVIDER_ROWS + 1):
        y = row * DIVIDER_ROW_PITCH
        left, right = STUB_END, DIVIDER_WIDTH - STUB_END
        if 0 <= row < DIVIDER_ROWS and DIVIDER_ROW_SIDES[row] == "P":
            left = BUS_LEFT
        if 0 <= row < DIVIDER_ROWS and DIVIDER_ROW_SIDES[row] == "N":
            right = DIVIDER_WIDTH - BUS_LEFT
        rect(cell, "TopMetal1", left, y + STRIP_LOW, right, y + STRIP_HIGH)
        for end in (IDENTITY, db.DTrans(MIRROR, DIVIDER_WIDTH, 0)):
            top = y + DIVIDER_UNIT + 0.6
            rect(cell, "Metal5", RING_LEFT - 1.5, y - 0.6, RING_LEFT - 0.6, top, end)
            rect(cell, "TopVia1", RING_LEFT - 1.4, y + 1.29, RING_LEFT - 0.98, y + 1.71, end)

    # Top-plate buses beside the array
    rect(cell, "TopMetal1", BUS_LEFT, STRIP_LOW, BUS_RIGHT, BUS_TOP)
    rect(cell, "TopMetal1", DIVIDER_WIDTH - BUS_RIGHT, STRIP_LOW, DIVIDER_WIDTH - BUS_LEFT, BUS_TOP)
    bus_x = (BUS_LEFT + BUS_RIGHT) / 2
    label(cell, "TopMetal1", "XP", bus_x, BUS_TOP - 1.0, 0.4, TEXT)
    label(cell, "TopMetal1", "XN", DIVIDER_WIDTH - bus_x, BUS_TOP - 1.0, 0.4, TEXT)


def draw_divider_switch(cell, switch, trans):
    _, device, width, length, left, net_left, net_right, gate = switch
    device_y = DIVIDER_DEVICE_Y
    params = {"w": f"{width}u", "l": f"{length}u", "ng": "1"}
    place(cell, device, params, trans * db.DTrans(left, device_y))
    top = device_y + width

    # Source and drain up to their tracks
    strip_right = left + 0.45 + length
    for strip, net, outward in ((left + 0.07, net_left, -1), (strip_right, net_right, 1)):
        pad_x = strip + 0.08 + outward * 0.115
        track_y = DIVIDER_TRACK_Y[net]
        rect(cell, "Metal1", strip, top - 0.3, strip + 0.16, top + 0.5, trans)
        via_stack(cell, pad_x, top + 0.3, "Metal1", "Metal2", DIVIDER_PADS, trans)
        rect(cell, "Metal2", pad_x - 0.195, top + 0.3, pad_x + 0.195, track_y, trans)
        via_stack(cell, pad_x, track_y, "Metal2", DIVIDER_TRACK_LAYER[net], DIVIDER_PADS, trans)

    # Gate down to its clock track
    gate_x = left + 0.34 + length / 2
    clock_y = DIVIDER_CLOCK_Y[gate]
    rect(cell, "GatPoly", left + 0.34, device_y - 0.6, left + 0.34 + length, device_y, trans)
    rect(cell, "GatPoly", gate_x - 0.2, device_y - 1.0, gate_x + 0.2, device_y - 0.6, trans)
    rect(cell, "Cont", gate_x - 0.08, device_y - 0.88, gate_x + 0.08, device_y - 0.72, trans)
    via_stack(cell, gate_x, device_y - 0.8, "Metal1", "Metal2", DIVIDER_PADS, trans)
    rect(cell, "Metal2", gate_x - 0.195, device_y - 0.8, gate_x + 0.195, clock_y, trans)
    via_stack(cell, gate_x, clock_y, "Metal2", "Metal3", DIVIDER_PADS, trans)


def draw_divider_switches(cell):
    device_y = DIVIDER_DEVICE_Y
    right_half = db.DTrans(MIRROR, DIVIDER_WIDTH, 0)
    for switches, trans in ((SWITCHES_P, IDENTITY), (SWITCHES_N, right_half)):
        for switch in switches:
            draw_divider_switch(cell, switch, trans)

        # Well and substrate taps, to VDD and VSS
        rect(cell, "NWell", DIVIDER_NTAP_X - 0.5, device_y - 1.4, 8.8, device_y + 2.9, trans)
        for device, x, net in (("ntap1", DIVIDER_NTAP_X, "VDD"), ("ptap1", DIVIDER_PTAP_X, "VSS")):
            track_y = DIVIDER_TRACK_Y[net]
            place(cell, device, {"w": "1u", "l": "1u"}, trans * db.DTrans(x, device_y + 0.5))
            rect(cell, "Metal2", x + 0.305, device_y + 1.0, x + 0.695, track_y, trans)
            via_stack(cell, x + 0.5, device_y + 1.0, "Metal1", "Metal2", DIVIDER_PADS, trans)
            via_stack(cell, x + 0.5, track_y, "Metal2", "Metal4", DIVIDER_PADS, trans)

    # Tracks
    left, right = DIVIDER_TRACK_LEFT, DIVIDER_TRACK_RIGHT
    for net, y in DIVIDER_TRACK_Y.items():
        rect(cell, DIVIDER_TRACK_LAYER[net], left, y - 0.3, right, y + 0.3)
    for net, y in DIVIDER_CLOCK_Y.items():
        rect(cell, "Metal3", left, y - 0.3, right, y + 0.3)
        label(cell, "Metal3", net, left + 0.5, y, 0.4, TEXT)
    for net in ("VREF", "VDD", "VSS"):
        label(cell, "Metal4", net, left + 0.5, DIVIDER_TRACK_Y[net], 0.4, TEXT)


def draw_divider(layout):
    cell = layout.create_cell("bor_divider")
    draw_divider_array(cell)
    draw_divider_switches(cell)
    return cell


# Preamplifier floorplan, left half
# The pair is one column of rotated devices, top to bottom M1A, M2A, M2B, M1B. Each side has
# its gate track outside its drain track, so both gate nets cross their own drain net twice.
# The INP half is drawn as given and the INN half mirrored about x = 0.

PREAMP_PADS = {"Metal1": (0.32, 0.32), "Metal2": (0.38, 0.38), "Metal3": (0.38, 0.38)}
PAIR_ROWS = (3.0, 1.0, -1.0, -3.0)
PAIR_HALF = 5.0
PAIR_DRAIN_X = -6.4
PAIR_GATE_X = -7.05
PAIR_TRACK_BOTTOM = -3.7
TAIL_ROWS = (3.2, 0.0, -3.2)
TAIL_RIGHT = -8.6
TAIL_BAR = (-8.3, -7.9)
TAIL_GATE = (-13.1, -12.7)
VSS_BAR = (-14.0, -13.6)
NBIAS_Y = -5.4
VSS_RAIL = (-7.0, -6.2)
FEEDBACK_X = -7.9
FEEDBACK_DUMMY_X = -9.6
FEEDBACK_Y = 6.0
INP_BAR_Y = 5.6
PH1EB_Y = 9.1
PH1E_Y = 9.8
LOAD_X = -6.65
LOAD_Y = 11.15
LOAD_WIDTH = 2.54
PREAMP_EDGE = 14.0


def preamp_via1(cell, x, y, trans=IDENTITY):
    via_stack(cell, x, y, "Metal1", "Metal2", PREAMP_PADS, trans)


def preamp_via2(cell, x, y, trans=IDENTITY):
    via_stack(cell, x, y, "Metal2", "Metal3", PREAMP_PADS, trans)


def preamp_gate_contact(cell, x, y, trans=IDENTITY):
    centred(cell, "GatPoly", x, y, 0.3, 0.3, trans)
    centred(cell, "Cont", x, y, 0.16, 0.16, trans)
    centred(cell, "Metal1", x, y, 0.32, 0.32, trans)


def draw_preamp_half(cell, side, gate_rows, drain_rows, gate_net, drain_net):
    # Gate taps of this side's halves
    for y in gate_rows:
        rect(cell, "GatPoly", -6.0, y - 0.35, -5.1, y + 0.35, side)
        preamp_gate_contact(cell, -5.77, y, side)
        rect(cell, "Metal1", -5.93, y - 0.16, PAIR_GATE_X, y + 0.16, side)
        preamp_via1(cell, PAIR_GATE_X, y, side)

    # Drain straps
    for y, low, high in drain_rows:
        rect(cell, "Metal1", -PAIR_HALF, low, PAIR_DRAIN_X, high, side)
        preamp_via1(cell, PAIR_DRAIN_X, y, side)

    # Gate and drain tracks
    gate_x, drain_x = PAIR_GATE_X, PAIR_DRAIN_X
    rect(cell, "Metal2", gate_x - 0.15, PAIR_TRACK_BOTTOM + 0.57, gate_x + 0.15, INP_BAR_Y, side)
    rect(cell, "Metal2", drain_x - 0.15, PAIR_TRACK_BOTTOM, drain_x + 0.15, LOAD_Y - 0.12, side)
    label(cell, "Metal2", gate_net, gate_x, 0.0, 0.2, trans=side)
    label(cell, "Metal2", drain_net, drain_x, 0.0, 0.2, trans=side)

    # Tail units
    tail = {"w": "4u", "l": "2u", "ng": "1"}
    for index, y in enumerate(TAIL_ROWS):
        place(cell, "nmos", tail, side * db.DTrans(db.DTrans.R90, TAIL_RIGHT, y - 1.34))
        lower = (y - 1.27, y - 1.11)
        upper = (y + 1.11, y + 1.27)
        drain, source = (lower, upper) if index == 0 else (upper, lower)
        rect(cell, "Metal1", TAIL_RIGHT, drain[0], TAIL_BAR[1], drain[1], side)
        rect(cell, "Metal1", VSS_BAR[0], source[0], TAIL_RIGHT - 4.0, source[1], side)
    rect(cell, "Metal1", TAIL_BAR[0], -2.54, TAIL_BAR[1], 2.54, side)

    # Tail gates
    # One poly spine joins the three gates, and NBIAS is tapped once at its foot.
    rect(cell, "GatPoly", TAIL_GATE[0], NBIAS_Y - 0.25, TAIL_GATE[1], TAIL_ROWS[0] + 1.0, side)
    preamp_gate_contact(cell, -12.9, NBIAS_Y, side)
    preamp_via1(cell, -12.9, NBIAS_Y, side)

    # Source rail
    rect(cell, "Metal1", VSS_BAR[0], VSS_RAIL[0], VSS_BAR[1], TAIL_ROWS[0] + 1.27, side)

    # Feedback switch and its half-size dummy
    pmos = {"l": "0.13u", "ng": "1"}
    place(cell, "pmos", dict(pmos, w="2u"), side * db.DTrans(FEEDBACK_X, FEEDBACK_Y))
    place(cell, "pmos", dict(pmos, w="1u"), side * db.DTrans(FEEDBACK_DUMMY_X, FEEDBACK_Y))
    switch_source = FEEDBACK_X + 0.15
    switch_drain = FEEDBACK_X + 0.66
    dummy_strips = (FEEDBACK_DUMMY_X + 0.15, FEEDBACK_DUMMY_X + 0.66)
    rect(cell, "Metal1", switch_source - 0.08, INP_BAR_Y, switch_source + 0.08, FEEDBACK_Y, side)
    preamp_via1(cell, switch_source, INP_BAR_Y, side)
    for x in dummy_strips:
        rect(cell, "Metal1", x - 0.08, INP_BAR_Y, x + 0.08, FEEDBACK_Y, side)
    rect(cell, "Metal1", dummy_strips[0] - 0.16, INP_BAR_Y - 0.16, dummy_strips[1] + 0.16,
         INP_BAR_Y + 0.16, side)
    preamp_via1(cell, sum(dummy_strips) / 2, INP_BAR_Y, side)
    rect(cell, "Metal2", FEEDBACK_DUMMY_X, INP_BAR_Y - 0.19, gate_x + 0.15, INP_BAR_Y + 0.19, side)
    rect(cell, "Metal1", switch_drain - 0.08, FEEDBACK_Y + 0.84, drain_x + 0.16, FEEDBACK_Y + 1.16,
         side)
    preamp_via1(cell, drain_x, FEEDBACK_Y + 1.0, side)

    # Switch gates up to the phase lines
    for x, top, line in ((FEEDBACK_X + 0.405, FEEDBACK_Y + 2.0, PH1EB_Y),
                         (FEEDBACK_DUMMY_X + 0.405, FEEDBACK_Y + 1.0, PH1E_Y)):
        rect(cell, "GatPoly", x - 0.065, top, x + 0.065, top + 0.4, side)
        preamp_gate_contact(cell, x, top + 0.48, side)
        preamp_via1(cell, x, top + 0.48, side)
        rect(cell, "Metal2", x - 0.19, top + 0.29, x + 0.19, line + 0.19, side)
        preamp_via2(cell, x, line, side)

    # Load
    # Both loads keep one orientation. The PCell's heads differ by 20 nm, so the right-hand load
    # is a shifted copy, with VDD on its left leg and OUTP on its right one.
    load = {"w": "0.5u", "l": "16.42u", "b": "3"}
    load_x = LOAD_X if side == IDENTITY else -LOAD_X - LOAD_WIDTH
    place(cell, "rhigh", load, db.DTrans(load_x, LOAD_Y))
    rect(cell, "Metal1", drain_x - 0.16, LOAD_Y - 0.44, drain_x + 0.16, LOAD_Y - 0.12, side)
    preamp_via1(cell, drain_x, LOAD_Y - 0.28, side)


def draw_preamp(layout):
    cell = layout.create_cell("bor_preamp")

    # Input pair, ABBA in one column
    nmos = {"w": "10u", "l": "0.7u", "ng": "1"}
    for y in PAIR_ROWS:
        place(cell, "nmos", nmos, db.DTrans(db.DTrans.R90, PAIR_HALF, y - 0.69))

    # Shared straps: TAIL above and below the middle, OUTP in the middle
    for sign in (1, -1):
        rect(cell, "Metal1", TAIL_BAR[0], sign * 1.46, -TAIL_BAR[0], sign * 2.54)
        rect(cell, "Metal1", -PAIR_HALF, sign * 3.46, PAIR_HALF, sign * 3.62)
    rect(cell, "Metal1", -PAIR_HALF, -0.54, PAIR_HALF, 0.54)

    # Both halves
    draw_preamp_half(cell, IDENTITY, (3.0, -3.0), ((3.54, 3.46, 3.62), (-3.54, -3.62, -3.46)),
                     "INP", "OUTN")
    draw_preamp_half(cell, MIRROR, (1.0, -1.0), ((0.0, -0.54, 0.54),), "INN", "OUTP")

    # Substrate rail and bias line
    edge = PREAMP_EDGE
    place(cell, "ptap1", {"w": f"{2 * edge - 0.4}u", "l": "0.6u"}, db.DTrans(-edge + 0.2, -6.9))
    rect(cell, "Metal1", -edge, VSS_RAIL[0], edge, VSS_RAIL[1])
    rect(cell, "Metal2", -13.1, NBIAS_Y - 0.19, 13.1, NBIAS_Y + 0.19)
    label(cell, "Metal1", "VSS", 0.0, -6.6, 0.2)
    label(cell, "Metal2", "NBIAS", 0.0, NBIAS_Y, 0.2)

    # Shield over the pair
    # The outer rows are INP's, so without this plate the extraction couples the middle of the
    # phase lines to INP 7 aF more than to INN. It is tied to VSS on Metal3 across NBIAS.
    rect(cell, "Metal2", -5.8, -3.8, 5.8, 3.8)
    preamp_via2(cell, 0.0, -3.4)
    rect(cell, "Metal3", -0.3, -6.8, 0.3, -3.2)
    via_stack(cell, 0.0, -6.6, "Metal1", "Metal3", PREAMP_PADS)

    # Switch well, its tap and the supply strap
    rect(cell, "NWell", -10.0, 5.1, 10.0, 8.5)
    place(cell, "ntap1", {"w": "1u", "l": "1u"}, db.DTrans(-0.5, 6.2))
    rect(cell, "Metal1", -0.2, 6.3, 0.2, LOAD_Y - 0.15)
    rect(cell, "Metal1", LOAD_X + 2.06, LOAD_Y - 0.43, -LOAD_X - 2.06, LOAD_Y - 0.15)
    label(cell, "Metal1", "VDD", 0.0, LOAD_Y - 0.29, 0.2)

    # Phase lines
    for y, name in ((PH1EB_Y, "PH1EB"), (PH1E_Y, "PH1E")):
        rect(cell, "Metal3", -10.0, y - 0.2, 10.0, y + 0.2)
        label(cell, "Metal3", name, 0.0, y, 0.2)

    return cell


# StrongARM latch, mirror-symmetric about x = 0

LATCH_TRACK = 0.22
LATCH_PADS = {"Metal1": (0.21, 0.29), "Metal2": (0.29, LATCH_TRACK), "Metal3": (LATCH_TRACK, 0.29)}


def latch_mos(cell, kind, w, l, x0, y, side=IDENTITY):
    place(cell, kind, {"w": f"{w}u", "l": f"{l}u", "ng": "1"}, side * db.DTrans(x0, y))
    return {"a": x0 + 0.15, "g": x0 + 0.34 + l / 2, "b": x0 + l + 0.53,
            "bottom": y, "top": y + w, "l": l}


def latch_gate(cell, device, up, to, side=IDENTITY):
    # poly pad 0.18 um off the active, M1 column on to the track or the facing gate
    x, l = device["g"], device["l"]
    edge = device["top"] if up else device["bottom"]
    sign = 1 if up else -1
    rect(cell, "GatPoly", x - l / 2, edge, x + l / 2, edge + sign * 0.2, side)
    centred(cell, "GatPoly", x, edge + sign * 0.33, max(l, 0.3), 0.3, side)
    centred(cell, "Cont", x, edge + sign * 0.33, 0.16, 0.16, side)
    rect(cell, "Metal1", x - 0.13, edge + sign * 0.2, x + 0.13, to, side)


def latch_strip(cell, x, edge, to, side=IDENTITY):
    rect(cell, "Metal1", x - 0.08, edge, x + 0.08, to, side)


def latch_via1(cell, x, y, side=IDENTITY):
    via_stack(cell, x, y, "Metal1", "Metal2", LATCH_PADS, side)


def latch_via2(cell, x, y, side=IDENTITY):
    via_stack(cell, x, y, "Metal2", "Metal3", LATCH_PADS, side)


def latch_track(cell, y, x1, x2, side=IDENTITY):
    rect(cell, "Metal2", x1 - 0.145, y - LATCH_TRACK / 2, x2 + 0.145, y + LATCH_TRACK / 2, side)


def latch_vertical(cell, x, y1, y2, side=IDENTITY):
    rect(cell, "Metal3", x - LATCH_TRACK / 2, y1 - 0.145, x + LATCH_TRACK / 2, y2 + 0.145, side)


def latch_stack(cell, x, y, x1=None, x2=None, side=IDENTITY):
    # M1 to M3, with M2 stretched for its minimum area
    via_stack(cell, x, y, "Metal1", "Metal3", LATCH_PADS, side)
    if x1 is None:
        centred(cell, "Metal2", x, y, 0.5, 0.3, side)
    else:
        rect(cell, "Metal2", x1, y - LATCH_TRACK / 2, x2, y + LATCH_TRACK / 2, side)


def latch_ptap(cell, x1, x2, y):
    rect(cell, "Activ", x1, y - 0.2, x2, y + 0.2)
    rect(cell, "pSD", x1 - 0.1, y - 0.3, x2 + 0.1, y + 0.3)
    rect(cell, "Metal1", x1, y - 0.25, x2, y + 0.25)
    x = x1 + 0.2
    while x + 0.2 <= x2:
        centred(cell, "Cont", x, y, 0.16, 0.16)
        x += 0.4


def latch_ntap(cell, x, y1, y2, side=IDENTITY):
    rect(cell, "Activ", x - 0.2, y1, x + 0.2, y2, side)
    rect(cell, "Metal1", x - 0.2, y1, x + 0.2, y2, side)
    y = y1 + 0.2
    while y + 0.2 <= y2:
        centred(cell, "Cont", x, y, 0.16, 0.16, side)
        y += 0.4


def draw_latch(layout):
    # Rows and tracks, bottom to top
    # Device rows N1, N2, P1, P2 and N3 alternate with the routing channels C0 to C5.
    TAP_BOTTOM = -1.7
    C0 = -0.9
    N1 = 0.0
    C1 = [3.0, 3.46, 4.0]
    N2 = 4.6
    C2 = [6.9, 7.36, 7.82, 8.28, 8.74]
    P1 = 9.66
    C3 = [P1 + 0.9 + 0.46 * k for k in range(6)]
    P2 = P1 + 3.75
    C4 = [P2 + 2.95 + 0.46 * k for k in range(4)]
    N3 = P2 + 5.25
    C5 = N3 + 1.5
    TAP_TOP = N3 + 2.3
    WELL = (P1 - 0.6, P2 + 2.65)
    EDGE_TAP = 7.7
    EDGE_VSS = 8.6
    EDGE = 9.0

    cell = layout.create_cell("bor_latch")

    def draw_half(side):
        # Input pair row
        m1 = latch_mos(cell, "nmos", 2.5, 0.4, -2.27, N1, side)
        latch_gate(cell, m1, False, C0 - 0.145, side)
        latch_via1(cell, m1["g"], C0, side)
        rect(cell, "Metal2", m1["g"] - 0.4, C0 - LATCH_TRACK / 2, m1["g"] + 0.4, C0 + LATCH_TRACK / 2,
             side)
        latch_strip(cell, m1["b"], m1["top"], C1[0] + 0.145, side)
        latch_via1(cell, m1["b"], C1[0], side)

        # Cross-coupled NMOS and output inverter NMOS
        m3 = latch_mos(cell, "nmos", 1.5, 0.4, -2.27, N2, side)
        m14 = latch_mos(cell, "nmos", 0.5, 0.13, -3.68, N2, side)
        latch_strip(cell, m1["a"], m1["top"], m3["bottom"], side)
        latch_stack(cell, m1["a"], C1[2], side=side)
        latch_strip(cell, m3["b"], C1[2] - 0.145, m3["bottom"], side)
        latch_stack(cell, m3["b"], C1[2], side=side)
        latch_strip(cell, m14["a"], C1[1] - 0.145, m14["bottom"], side)
        latch_via1(cell, m14["a"], C1[1], side)
        latch_strip(cell, m14["b"], C1[2] - 0.145, m14["bottom"], side)
        latch_stack(cell, m14["b"], C1[2], side=side)

        # Precharge, equaliser and cross-coupled PMOS row
        m5 = latch_mos(cell, "pmos", 0.5, 0.2, -2.17, P1, side)
        m13 = latch_mos(cell, "pmos", 0.3, 0.3, -3.765, P1, side)
        m9 = latch_mos(cell, "pmos", 0.3, 0.13, -5.175, P1, side)
        m7 = latch_mos(cell, "pmos", 0.3, 0.13, -6.585, P1, side)

        # Gate columns across C2, N2 gates up and P1 gates down
        latch_gate(cell, m3, True, m5["bottom"] - 0.2, side)
        latch_gate(cell, m5, False, m3["top"] + 0.2, side)
        latch_gate(cell, m14, True, m13["bottom"] - 0.2, side)
        latch_gate(cell, m13, False, m14["top"] + 0.2, side)
        for device in (m9, m7):
            latch_gate(cell, device, False, C2[4] - 0.145, side)
            latch_via1(cell, device["g"], C2[4], side)

        # OP to its own gates on two tracks, which also screen the crossing tracks from STROBE
        for y in (C2[0], C2[3]):
            latch_track(cell, y, m14["g"], -0.26, side)
            latch_via1(cell, m14["g"], y, side)
            latch_via2(cell, m3["b"], y, side)

        # P1 strips up into C3
        for device in (m5, m13, m9, m7):
            latch_strip(cell, device["a"], device["top"], C3[1] + 0.145, side)
            latch_via1(cell, device["a"], C3[1], side)
        latch_strip(cell, m9["b"], m9["top"], C3[0] + 0.145, side)
        latch_via1(cell, m9["b"], C3[0], side)
        latch_strip(cell, -0.255, P1 + 0.3, C3[0] + 0.145, side)
        latch_via1(cell, -0.255, C3[0], side)
        latch_track(cell, C3[0], m9["b"], -0.255, side)
        latch_via2(cell, m1["a"], C3[0], side)
        for device in (m5, m7):
            latch_strip(cell, device["b"], device["top"], C3[2] + 0.145, side)
            latch_via1(cell, device["b"], C3[2], side)
        latch_track(cell, C3[2], m7["b"], -0.255, side)
        latch_via2(cell, m3["b"], C3[2], side)
        latch_strip(cell, m13["b"], m13["top"], C3[3] + 0.145, side)
        latch_via1(cell, m13["b"], C3[3], side)
        latch_via2(cell, m14["b"], C3[3], side)
        rect(cell, "Metal2", m14["b"] - 0.22, C3[3] - LATCH_TRACK / 2, m14["b"] + 0.44,
             C3[3] + LATCH_TRACK / 2, side)

        # Verticals of DP, OP and S, and the two STROBE verticals
        latch_vertical(cell, m1["a"], C1[2], C3[0], side)
        latch_vertical(cell, m3["b"], C1[2], C3[2], side)
        latch_vertical(cell, m14["b"], C1[2], C4[3], side)
        latch_vertical(cell, -0.7, C0, C4[0], side)

        # Set-reset PMOS row, strips down into C3
        m22 = latch_mos(cell, "pmos", 0.6, 0.13, -1.815, P2, side)
        m21 = latch_mos(cell, "pmos", 0.6, 0.13, -3.225, P2, side)
        latch_strip(cell, m21["a"], C3[5] - 0.145, P2, side)
        latch_via1(cell, m21["a"], C3[5], side)
        latch_strip(cell, m21["b"], C3[4] - 0.145, P2, side)
        latch_via1(cell, m21["b"], C3[4], side)
        latch_strip(cell, m22["a"], C3[4] - 0.145, P2, side)
        latch_via1(cell, m22["a"], C3[4], side)
        latch_track(cell, C3[4], m21["b"], m22["a"], side)
        latch_strip(cell, m22["b"], C3[4] - 0.145, P2, side)
        latch_stack(cell, m22["b"], C3[4], m22["b"] - 0.145, m22["b"] + 0.515, side)
        latch_strip(cell, -0.255, C3[2] - 0.145, P2, side)
        latch_via1(cell, -0.255, C3[2], side)

        # Set-reset NMOS row, gates down into C4
        m24 = latch_mos(cell, "nmos", 0.3, 0.13, -1.815, N3, side)
        m23 = latch_mos(cell, "nmos", 0.3, 0.13, -3.225, N3, side)
        for upper, lower in ((m22, m24), (m21, m23)):
            latch_gate(cell, upper, True, lower["bottom"] - 0.2, side)
            latch_gate(cell, lower, False, upper["top"] + 0.2, side)
        latch_via1(cell, m21["g"], C4[3], side)
        latch_via2(cell, m14["b"], C4[3], side)
        rect(cell, "Metal2", m14["b"] - 0.22, C4[3] - LATCH_TRACK / 2, m21["g"] + 0.24,
             C4[3] + LATCH_TRACK / 2, side)

        # N3 strips up into C5 and the top tap
        for device in (m24, m23):
            latch_strip(cell, device["a"], device["top"], TAP_TOP, side)
            latch_strip(cell, device["b"], device["top"], C5 + 0.145, side)
            latch_via1(cell, device["b"], C5, side)
        latch_track(cell, C5, m23["b"], m24["b"], side)
        latch_via2(cell, m24["b"], C5, side)
        latch_vertical(cell, m22["b"], C3[4], C5, side)

        # Supplies
        latch_track(cell, C1[1], -EDGE_VSS, 0, side)
        latch_track(cell, C3[1], -EDGE_TAP, 0, side)
        latch_track(cell, C3[5], -EDGE_TAP, 0, side)
        latch_via1(cell, -EDGE_TAP, C3[1], side)
        latch_via1(cell, -EDGE_TAP, C3[5], side)
        latch_ntap(cell, -EDGE_TAP, WELL[0] + 0.4, WELL[1] - 0.4, side)
        for y in (TAP_BOTTOM, TAP_TOP):
            latch_stack(cell, -EDGE_VSS, y, side=side)
        latch_via2(cell, -EDGE_VSS, C1[1], side)
        latch_vertical(cell, -EDGE_VSS, TAP_BOTTOM, TAP_TOP, side)
        return {"m3": m3, "m5": m5, "m7": m7, "m22": m22}

    # Mirror halves
    # Positions come back unmirrored, so the axis devices below take them for both sides.
    draw_half(MIRROR)
    half = draw_half(IDENTITY)
    m3, m7, m22 = half["m3"], half["m7"], half["m22"]

    # Tail, centred on the axis
    tail = latch_mos(cell, "nmos", 0.3, 0.5, -0.59, N1)
    latch_gate(cell, tail, False, C0 - 0.145)
    latch_via1(cell, 0, C0)
    latch_track(cell, C0, -0.7, 0.7)
    latch_via2(cell, -0.7, C0)
    latch_via2(cell, 0.7, C0)
    latch_strip(cell, tail["a"], tail["top"], C1[0] + 0.145)
    latch_via1(cell, tail["a"], C1[0])
    latch_track(cell, C1[0], m3["b"], -m3["b"])
    latch_strip(cell, tail["b"], tail["top"], C1[1] + 0.145)
    latch_via1(cell, tail["b"], C1[1])

    # Equalisers on the axis
    m11 = latch_mos(cell, "pmos", 0.3, 0.13, -0.405, P1)
    latch_gate(cell, m11, False, C2[4] - 0.145)
    latch_via1(cell, 0, C2[4])
    latch_track(cell, C2[4], m7["g"], -m7["g"])
    latch_via2(cell, -0.7, C2[4])
    latch_via2(cell, 0.7, C2[4])
    m12 = latch_mos(cell, "pmos", 0.3, 0.13, -0.405, P2)
    latch_gate(cell, m12, True, C4[0] + 0.145)
    latch_via1(cell, 0, C4[0])
    latch_track(cell, C4[0], -0.7, 0.7)
    latch_via2(cell, -0.7, C4[0])
    latch_via2(cell, 0.7, C4[0])

    # Cross-coupling of OP and ON on two neighbouring tracks of equal length
    latch_track(cell, C2[1], m3["b"], -m3["g"])
    latch_via2(cell, m3["b"], C2[1])
    latch_via1(cell, -m3["g"], C2[1])
    latch_track(cell, C2[2], m3["g"], -m3["b"])
    latch_via1(cell, m3["g"], C2[2])
    latch_via2(cell, -m3["b"], C2[2])

    # Cross-coupling of Q and QB
    m25 = latch_mos(cell, "pmos", 2.0, 0.13, -4.635, P2)
    latch_track(cell, C4[1], m25["g"], -m22["g"])
    latch_via2(cell, m22["b"], C4[1])
    latch_via1(cell, -m22["g"], C4[1])
    latch_track(cell, C4[2], m22["g"], -m22["b"])
    latch_via1(cell, m22["g"], C4[2])
    latch_via2(cell, -m22["b"], C4[2])

    # Output driver beyond the symmetric core
    m26 = latch_mos(cell, "nmos", 1.0, 0.13, -4.635, N3)
    latch_gate(cell, m25, True, m26["bottom"] - 0.2)
    latch_gate(cell, m26, False, m25["top"] + 0.2)
    latch_via1(cell, m25["g"], C4[1])
    latch_strip(cell, m25["a"], C3[5] - 0.145, P2)
    latch_via1(cell, m25["a"], C3[5])
    latch_strip(cell, m25["b"], C3[4] - 0.145, P2)
    latch_stack(cell, m25["b"], C3[4], m25["b"] - 0.33, m25["b"] + 0.33)
    latch_strip(cell, m26["a"], m26["top"], TAP_TOP)
    latch_strip(cell, m26["b"], m26["top"], C5 + 0.145)
    latch_stack(cell, m26["b"], C5, m26["b"] - 0.33, m26["b"] + 0.33)
    latch_vertical(cell, m25["b"], C3[4], C5)

    # Wells and taps
    # One pSD box a row, because the gaps between the devices' own pSD are under 0.31 um.
    rect(cell, "NWell", -EDGE_TAP - 0.45, WELL[0], EDGE_TAP + 0.45, WELL[1])
    p1_edge = m7["a"] - 0.33
    rect(cell, "pSD", p1_edge, P1 - 0.3, -p1_edge, P1 + 0.8)
    rect(cell, "pSD", m25["a"] - 0.33, P2 - 0.3, 3.41, P2 + 2.3)
    latch_ptap(cell, -EDGE, EDGE, TAP_BOTTOM)
    latch_ptap(cell, -EDGE, EDGE, TAP_TOP)

    # Ports
    label(cell, "Metal2", "INP", m3["g"] - 0.3, C0, 0.16)
    label(cell, "Metal2", "INN", -m3["g"] + 0.3, C0, 0.16)
    label(cell, "Metal2", "STROBE", 0, C0, 0.16)
    label(cell, "Metal1", "VSS", 0, TAP_BOTTOM, 0.16)
    label(cell, "Metal1", "VDD", -EDGE_TAP, (WELL[0] + WELL[1]) / 2, 0.16)
    label(cell, "Metal3", "DEC", m25["b"], (C4[0] + C4[1]) / 2, 0.16)
    return cell


if __name__ == "__main__":
    os.makedirs("build/layout", exist_ok=True)
    for draw, name in ((draw_divider, "bor_divider"), (draw_preamp, "bor_preamp"),
                       (draw_latch, "bor_latch")):
        layout = db.Layout()
        layout.technology_name = "sg13g2"
        layout.dbu = 0.001
        draw(layout)
        layout.write(f"build/layout/{name}.gds")
