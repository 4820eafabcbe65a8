# StrongARM latch of Baftrip drawn from the SG13G2 PCells
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import IDENTITY, MIRROR, centred, label, place, rect, via_stack, write  # noqa: E402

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
    STROBE_TOP = TAP_TOP + 0.6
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
        latch_vertical(cell, -0.7, C0, STROBE_TOP, side)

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
    # STROBE enters at the top, on the far side of the latch from its inputs
    rect(cell, "Metal3", -0.81, STROBE_TOP - 0.11, 0.81, STROBE_TOP + 0.11)
    label(cell, "Metal3", "STROBE", 0, STROBE_TOP, 0.16)
    label(cell, "Metal1", "VSS", 0, TAP_BOTTOM, 0.16)
    label(cell, "Metal1", "VDD", -EDGE_TAP, (WELL[0] + WELL[1]) / 2, 0.16)
    label(cell, "Metal3", "DEC", m25["b"], (C4[0] + C4[1]) / 2, 0.16)
    return cell

if __name__ == "__main__":
    write(draw_latch, "bor_latch")
