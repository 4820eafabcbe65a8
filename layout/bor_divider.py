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
# Every column carries all four bottom-plate nets on Metal3 from the lower ring row to the
# upper one, under a Metal4 grid on VSS that fills the row and column gaps of the Metal5
# plates. The top plates then see no bottom-plate line, and what coupling is left is each
# unit's own, which scales with the bank.
BOTTOM_NET = {"CaP": "BAP", "CbP": "BBP", "CaN": "BAN", "CbN": "BBN"}
LINE_OFFSET = {"BAP": 0.1, "BBP": 0.8, "BBN": 2.2, "BAN": 2.9}
LINE_TOP = DIVIDER_ROWS * DIVIDER_ROW_PITCH + DIVIDER_UNIT
LINE_DROP_Y = -6.0
GAP_CENTRE = DIVIDER_UNIT + 0.75
ROW_SHIELD, COLUMN_SHIELD = 1.2, 0.6

# Bottom-plate tracks on Metal3 under the array, supplies on Metal4, clocks on Metal3
DIVIDER_TRACK_Y = {"BAP": -7.0, "BBP": -8.2, "BAN": -9.4, "BBN": -10.6,
                   "VSS": -11.8, "VREF": -13.0, "VDD": -14.2}
DIVIDER_TRACK_LAYER = {"BAP": "Metal3", "BBP": "Metal3", "BAN": "Metal3", "BBN": "Metal3",
                       "VSS": "Metal4", "VREF": "Metal4", "VDD": "Metal4"}
DIVIDER_CLOCK_Y = {"PH1": -25.0, "PH1B": -26.2, "PH2": -27.4, "PH2B": -28.6}
DIVIDER_TRACK_LEFT, DIVIDER_TRACK_RIGHT = -1.0, DIVIDER_WIDTH + 1.0

# Top-plate strips and buses
# The ring dummies sit at the array pitch with both plates on VSS. The XP strips stop at
# column 0 and reach their bus over the left ring column on TopMetal2, and the XN strips
# mirror them on the right.
STRIP_LOW, STRIP_HIGH = 0.24, 2.76
RING_LEFT = -DIVIDER_PITCH
STUB_END = RING_LEFT - 1.82
BUS_X = RING_LEFT + DIVIDER_UNIT / 2
BUS_WIDTH = 2.6
BUS_TOP = 52.0
TOP_VIA_X = DIVIDER_UNIT / 2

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
    return column * DIVIDER_PITCH, row * DIVIDER_ROW_PITCH


def draw_top_via2(cell, x, y, trans=IDENTITY):
    for name, size in (("TopMetal1", 1.9), ("TopMetal2", 2.0), ("TopVia2", 0.9)):
        rect(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2, trans)


def draw_divider_array(cell):
    banks = bank_map()
    ring_right = DIVIDER_WIDTH - RING_LEFT
    array_low = -DIVIDER_ROW_PITCH - 0.6
    array_high = DIVIDER_ROWS * DIVIDER_ROW_PITCH + DIVIDER_UNIT + 0.6

    for row in range(-1, DIVIDER_ROWS + 1):
        for column in range(-1, DIVIDER_COLUMNS + 1):
            x, y = unit_origin(row, column)
            place(cell, "cmim", {"w": "3u", "l": "3u"}, db.DTrans(x, y))

    # Active units down to their column line
    for (row, column), bank in banks.items():
        x, y = unit_origin(row, column)
        line_x = x + LINE_OFFSET[BOTTOM_NET[bank]]
        rect(cell, "Metal4", line_x - 0.195, y + 0.9, line_x + 0.195, y + 2.1)
        for dy in (-0.205, 0.205):
            via_stack(cell, line_x, y + 1.5 + dy, "Metal3", "Metal5", DIVIDER_PADS)

    # Column lines, dropping to Metal4 below the array to cross the tracks
    for column in range(DIVIDER_COLUMNS):
        for net, offset in LINE_OFFSET.items():
            x = column * DIVIDER_PITCH + offset
            rect(cell, "Metal3", x - 0.2, LINE_DROP_Y - 0.2, x + 0.2, LINE_TOP)
            via_stack(cell, x, LINE_DROP_Y, "Metal3", "Metal4", DIVIDER_PADS)
            rect(cell, "Metal4", x - 0.2, DIVIDER_TRACK_Y[net] - 0.3, x + 0.2, LINE_DROP_Y)
            via_stack(cell, x, DIVIDER_TRACK_Y[net], "Metal3", "Metal4", DIVIDER_PADS)

    # VSS grid on Metal4
    # Plates under the ring, strips under every row and column gap of the Metal5 plates
    for row in (-1, DIVIDER_ROWS):
        y = row * DIVIDER_ROW_PITCH
        rect(cell, "Metal4", RING_LEFT - 0.6, y - 0.6, ring_right + 0.6, y + DIVIDER_UNIT + 0.6)
    for trans in (IDENTITY, db.DTrans(MIRROR, DIVIDER_WIDTH, 0)):
        rect(cell, "Metal4", RING_LEFT - 0.6, array_low, -0.45, array_high, trans)
    for row in range(-1, DIVIDER_ROWS):
        y = row * DIVIDER_ROW_PITCH + GAP_CENTRE
        rect(cell, "Metal4", RING_LEFT, y - ROW_SHIELD / 2, ring_right, y + ROW_SHIELD / 2)
    for column in range(-1, DIVIDER_COLUMNS):
        x = column * DIVIDER_PITCH + GAP_CENTRE
        rect(cell, "Metal4", x - COLUMN_SHIELD / 2, array_low, x + COLUMN_SHIELD / 2, array_high)
    centre = DIVIDER_CENTRE_X
    rect(cell, "Metal4", centre - 0.2, DIVIDER_TRACK_Y["VSS"], centre + 0.2, array_low)

    # Ring dummies on the grid
    for row in range(-1, DIVIDER_ROWS + 1):
        for column in range(-1, DIVIDER_COLUMNS + 1):
            if (row, column) in banks or (row, column) in (SPARE_P, SPARE_N):
                continue
            x, y = unit_origin(row, column)
            via_stack(cell, x + 1.5, y + 1.5, "Metal4", "Metal5", DIVIDER_PADS)

    # Spare dummies share the plate of the ring dummy beside them
    for row, column in (SPARE_P, SPARE_N):
        x, y = unit_origin(row, column)
        low, high = y - 0.6, y + DIVIDER_UNIT + 0.6
        if column == DIVIDER_COLUMNS - 1:
            rect(cell, "Metal5", x + DIVIDER_UNIT, low, ring_right - DIVIDER_UNIT, high)
        else:
            rect(cell, "Metal5", RING_LEFT + DIVIDER_UNIT, low, x, high)

    # Top-plate strips on TopMetal1
    # Ring-row strips run the whole width. In an active row the strip covers the active units
    # alone, and each end has a pad of its own over the ring dummy (and the spare beside it),
    # tied to the dummy's bottom plate through a TopVia1 outside the MIM.
    for row in range(-1, DIVIDER_ROWS + 1):
        y = row * DIVIDER_ROW_PITCH
        left, right = STUB_END, DIVIDER_WIDTH - STUB_END
        if 0 <= row < DIVIDER_ROWS:
            first = 1 if (row, 0) == SPARE_N else 0
            last = DIVIDER_COLUMNS - 2 if (row, DIVIDER_COLUMNS - 1) == SPARE_P else DIVIDER_COLUMNS - 1
            start, end = first * DIVIDER_PITCH + STRIP_LOW, last * DIVIDER_PITCH + STRIP_HIGH
            rect(cell, "TopMetal1", start, y + STRIP_LOW, end, y + STRIP_HIGH)
            pad_end = (first - 1) * DIVIDER_PITCH + STRIP_HIGH
            pad_start = (last + 1) * DIVIDER_PITCH + STRIP_LOW
            rect(cell, "TopMetal1", left, y + STRIP_LOW, pad_end, y + STRIP_HIGH)
            rect(cell, "TopMetal1", pad_start, y + STRIP_LOW, right, y + STRIP_HIGH)
        else:
            rect(cell, "TopMetal1", left, y + STRIP_LOW, right, y + STRIP_HIGH)
        for end in (IDENTITY, db.DTrans(MIRROR, DIVIDER_WIDTH, 0)):
            top = y + DIVIDER_UNIT + 0.6
            rect(cell, "Metal5", RING_LEFT - 1.5, y - 0.6, RING_LEFT - 0.6, top, end)
            rect(cell, "TopVia1", RING_LEFT - 1.4, y + 1.29, RING_LEFT - 0.98, y + 1.71, end)

    # Top-plate buses on TopMetal2 over the ring columns
    for side, trans in (("P", IDENTITY), ("N", db.DTrans(MIRROR, DIVIDER_WIDTH, 0))):
        rows = [row for row in range(DIVIDER_ROWS) if DIVIDER_ROW_SIDES[row] == side]
        bus_low = min(rows) * DIVIDER_ROW_PITCH + STRIP_LOW
        rect(cell, "TopMetal2", BUS_X - BUS_WIDTH / 2, bus_low, BUS_X + BUS_WIDTH / 2, BUS_TOP, trans)
        for row in rows:
            y = row * DIVIDER_ROW_PITCH
            rect(cell, "TopMetal2", BUS_X - BUS_WIDTH / 2, y + STRIP_LOW, TOP_VIA_X + 1.0,
                 y + STRIP_HIGH, trans)
            draw_top_via2(cell, TOP_VIA_X, y + DIVIDER_UNIT / 2, trans)
    label(cell, "TopMetal2", "XP", BUS_X, BUS_TOP - 1.0, 0.4, TEXT)
    label(cell, "TopMetal2", "XN", DIVIDER_WIDTH - BUS_X, BUS_TOP - 1.0, 0.4, TEXT)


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
