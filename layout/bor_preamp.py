# Preamplifier of Baftrip drawn from the SG13G2 PCells
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import IDENTITY, MIRROR, centred, label, place, rect, via_stack, write  # noqa: E402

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
NBIAS_Y = -7.4
VSS_RAIL = (-9.0, -8.2)
FEEDBACK_X = -7.9
FEEDBACK_DUMMY_X = -9.6
FEEDBACK_Y = 8.0
INP_BAR_Y = 7.6
PH1EB_Y = 11.1
PH1E_Y = 11.8
LOAD_X = -6.65
LOAD_Y = 13.15
LOAD_WIDTH = 2.54
LOAD = {"w": "0.5u", "l": "16.42u", "b": "3"}
PREAMP_EDGE = 14.0
PAIR_DUMMY_ROWS = (5.0, -5.0)
LOAD_DUMMY_SHIFT = 3.94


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
    load_x = LOAD_X if side == IDENTITY else -LOAD_X - LOAD_WIDTH
    place(cell, "rhigh", LOAD, db.DTrans(load_x, LOAD_Y))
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

    # End dummies of the pair, every terminal on the shield and so on VSS
    for y in PAIR_DUMMY_ROWS:
        place(cell, "nmos", nmos, db.DTrans(db.DTrans.R90, PAIR_HALF, y - 0.69))
        for side in (IDENTITY, MIRROR):
            rect(cell, "GatPoly", -6.0, y - 0.35, -5.1, y + 0.35, side)
            preamp_gate_contact(cell, -5.77, y, side)
            rect(cell, "Metal1", -5.93, y - 0.62, -4.9, y + 0.62, side)
            preamp_via1(cell, -5.4, y, side)

    # End dummies of the loads, shorted and tied to VDD on Metal3
    for dummy_x, strap_x in ((LOAD_X - LOAD_DUMMY_SHIFT, -3.5),
                             (-LOAD_X - LOAD_WIDTH + LOAD_DUMMY_SHIFT, 3.5)):
        place(cell, "rhigh", LOAD, db.DTrans(dummy_x, LOAD_Y))
        rect(cell, "Metal1", dummy_x + 0.02, LOAD_Y - 0.43, dummy_x + 2.52, LOAD_Y - 0.15)
        tie_x = dummy_x + LOAD_WIDTH / 2
        for x in (tie_x, strap_x):
            via_stack(cell, x, LOAD_Y - 0.29, "Metal1", "Metal3", PREAMP_PADS)
        rect(cell, "Metal3", min(tie_x, strap_x), LOAD_Y - 0.48, max(tie_x, strap_x), LOAD_Y - 0.10)

    # Substrate rail and bias line
    edge = PREAMP_EDGE
    place(cell, "ptap1", {"w": f"{2 * edge - 0.4}u", "l": "0.6u"}, db.DTrans(-edge + 0.2, -8.9))
    rect(cell, "Metal1", -edge, VSS_RAIL[0], edge, VSS_RAIL[1])
    rect(cell, "Metal2", -13.1, NBIAS_Y - 0.19, 13.1, NBIAS_Y + 0.19)
    label(cell, "Metal1", "VSS", 0.0, -8.6, 0.2)
    label(cell, "Metal2", "NBIAS", 0.0, NBIAS_Y, 0.2)

    # Shield over the pair
    # The outer rows are INP's, so without this plate the extraction couples the middle of the
    # phase lines to INP 7 aF more than to INN. It is tied to VSS on Metal3 across NBIAS.
    rect(cell, "Metal2", -5.8, -5.8, 5.8, 5.8)
    preamp_via2(cell, 0.0, -3.4)
    rect(cell, "Metal3", -0.3, -8.8, 0.3, -3.2)
    via_stack(cell, 0.0, -8.6, "Metal1", "Metal3", PREAMP_PADS)

    # Switch well, its tap and the supply strap
    rect(cell, "NWell", -10.0, 7.1, 10.0, 10.5)
    place(cell, "ntap1", {"w": "1u", "l": "1u"}, db.DTrans(-0.5, 8.2))
    rect(cell, "Metal1", -0.2, 8.3, 0.2, LOAD_Y - 0.15)
    rect(cell, "Metal1", LOAD_X + 2.06, LOAD_Y - 0.43, -LOAD_X - 2.06, LOAD_Y - 0.15)
    label(cell, "Metal1", "VDD", 0.0, LOAD_Y - 0.29, 0.2)

    # Phase lines
    for y, name in ((PH1EB_Y, "PH1EB"), (PH1E_Y, "PH1E")):
        rect(cell, "Metal3", -10.0, y - 0.2, 10.0, y + 0.2)
        label(cell, "Metal3", name, 0.0, y, 0.2)

    return cell

if __name__ == "__main__":
    write(draw_preamp, "bor_preamp")
