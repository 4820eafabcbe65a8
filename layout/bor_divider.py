# Capacitive divider of Baftrip drawn from the SG13G2 PCells
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import IDENTITY, METALS, MIRROR, TEXT, label, place, rect, via_stack, write  # noqa: E402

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

if __name__ == "__main__":
    write(draw_divider, "bor_divider")
