# Bias cell of Baftrip drawn from the SG13G2 PCells
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import centred, label, place, rect, via_stack, write  # noqa: E402

# Bias floorplan
# Three device rows stand between the VSS rail at the bottom and the VDD rail at the top: the
# unit and its pair (N1), the cascodes and the detector (N2) and the PMOS mirror (P). Channels
# of Metal2 tracks lie between the rows, and the two resistors stand to the east.

BIAS_PADS = {"Metal1": (0.21, 0.29), "Metal2": (0.29, 0.22), "Metal3": (0.22, 0.29)}
BIAS_TRACK = 0.22
BIAS_LEFT, BIAS_RIGHT = -6.2, 45.7
BIAS_BOTTOM, BIAS_TOP = -2.0, 22.3
VSS_RAIL = (-2.0, -1.4)
VDD_RAIL = (21.5, 22.1)
WELL = (15.8, BIAS_TOP)
WELL_RIGHT = 36.3

# Rows
N1, N2, P = 0.0, 7.8, 16.6
N1_PITCH = 3.2
P_LEFT, P_PITCH = -1.2, 5.4

# Tracks under N1, between N1 and N2, and between N2 and P
NBIAS_LOW = -0.9
PAIR_SOURCE_Y, PAIR_DRAIN_Y, NBIAS_Y, DETECT_DRAIN_Y, DETECT_SOURCE_Y = 4.6, 5.1, 5.6, 6.1, 6.6
CASC_Y, PGATE_Y, SENSE_Y, START_Y = 12.7, 13.2, 13.7, 14.2

# Resistors, with XRD first so that both signal ends meet in the middle
RES_X, RES_Y = 38.0, 0.75
RES_PITCH = 0.68
XRD_LEGS = 8
# One free pitch between them keeps the silicide blocks apart
XR_OFFSET = (XRD_LEGS + 1) * RES_PITCH
PAIR_SOURCE_LOW, DETECT_SOURCE_LOW = -0.75, -0.2
PAIR_SOURCE_TURN, DETECT_SOURCE_TURN = 36.9, 37.4

# NBIAS leaves the cell on Metal3 beside the unit's gate
NBIAS_X = 17.94


def bias_mos(cell, kind, w, l, x0, y, ng=1):
    place(cell, kind, {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)}, db.DTrans(x0, y))
    pitch = l + 0.38
    return {"strips": [x0 + 0.15 + k * pitch for k in range(ng + 1)],
            "gates": [x0 + 0.34 + l / 2 + k * pitch for k in range(ng)],
            "bottom": y, "top": y + w / ng, "l": l}


def bias_gate(cell, device, up, to):
    x, l = device["gates"][0], device["l"]
    edge = device["top"] if up else device["bottom"]
    sign = 1 if up else -1
    rect(cell, "GatPoly", x - l / 2, edge, x + l / 2, edge + sign * 0.2)
    centred(cell, "GatPoly", x, edge + sign * 0.33, max(l, 0.3), 0.3)
    centred(cell, "Cont", x, edge + sign * 0.33, 0.16, 0.16)
    rect(cell, "Metal1", x - 0.13, edge + sign * 0.2, x + 0.13, to)


def bias_strip(cell, x, y1, y2):
    rect(cell, "Metal1", x - 0.08, y1, x + 0.08, y2)


def bias_via1(cell, x, y):
    via_stack(cell, x, y, "Metal1", "Metal2", BIAS_PADS)


def bias_via2(cell, x, y):
    via_stack(cell, x, y, "Metal2", "Metal3", BIAS_PADS)


def bias_stack(cell, x, y):
    # M1 to M3, with M2 stretched for its minimum area
    via_stack(cell, x, y, "Metal1", "Metal3", BIAS_PADS)
    centred(cell, "Metal2", x, y, 0.5, 0.3)


def bias_track(cell, y, x1, x2):
    rect(cell, "Metal2", min(x1, x2) - 0.145, y - BIAS_TRACK / 2, max(x1, x2) + 0.145,
         y + BIAS_TRACK / 2)


def bias_vertical(cell, name, x, y1, y2):
    rect(cell, name, x - BIAS_TRACK / 2, min(y1, y2) - 0.145, x + BIAS_TRACK / 2, max(y1, y2) + 0.145)


def bias_down(cell, x, edge, y):
    # strip from a device edge to a track, with its via
    bias_strip(cell, x, y - 0.145, edge)
    bias_via1(cell, x, y)


def bias_tap(cell, x1, x2, y):
    rect(cell, "Activ", x1, y - 0.2, x2, y + 0.2)
    x = x1 + 0.2
    while x + 0.2 <= x2:
        centred(cell, "Cont", x, y, 0.16, 0.16)
        x += 0.4


def draw_unit_row(cell):
    # Unit and pair, common centroid: the unit in the middle, four pair units on each side
    roles = ["dummy"] + ["pair"] * 4 + ["unit"] + ["pair"] * 4 + ["dummy"]
    rail = VSS_RAIL[1]
    for index, role in enumerate(roles):
        device = bias_mos(cell, "nmos", 4, 2, index * N1_PITCH, N1)
        source, drain = device["strips"]
        gate = device["gates"][0]
        if role == "dummy":
            bias_strip(cell, source, rail, N1)
            bias_strip(cell, drain, rail, N1)
            bias_gate(cell, device, False, rail)
            continue
        bias_gate(cell, device, False, NBIAS_LOW - 0.145)
        bias_via1(cell, gate, NBIAS_LOW)
        if role == "unit":
            bias_strip(cell, source, rail, N1)
            bias_down(cell, drain, N1, NBIAS_LOW)
        else:
            bias_strip(cell, source, device["top"], PAIR_SOURCE_Y + 0.145)
            bias_via1(cell, source, PAIR_SOURCE_Y)
            bias_strip(cell, drain, device["top"], PAIR_DRAIN_Y + 0.145)
            bias_via1(cell, drain, PAIR_DRAIN_Y)

    first_gate = N1_PITCH + 1.34
    bias_track(cell, NBIAS_LOW, first_gate, 9 * N1_PITCH + 1.34)
    bias_track(cell, PAIR_SOURCE_Y, N1_PITCH + 0.15, PAIR_SOURCE_TURN)
    bias_track(cell, PAIR_DRAIN_Y, N1_PITCH + 2.53, 9 * N1_PITCH + 2.53)

    # NBIAS from the gate track to the south edge and up to the cascode channel
    bias_via2(cell, NBIAS_X, NBIAS_LOW)
    bias_via2(cell, NBIAS_X, NBIAS_Y)
    rect(cell, "Metal3", NBIAS_X - BIAS_TRACK / 2, BIAS_BOTTOM, NBIAS_X + BIAS_TRACK / 2,
         NBIAS_Y + 0.145)


def draw_cascode_row(cell):
    # Start-up device and the cascode of the unit
    xm8 = bias_mos(cell, "nmos", 0.5, 1, 4.0, N2)
    bias_gate(cell, xm8, True, START_Y + 0.145)
    bias_via1(cell, xm8["gates"][0], START_Y)
    bias_down(cell, xm8["strips"][0], N2, NBIAS_Y)
    bias_strip(cell, xm8["strips"][1], xm8["top"], PGATE_Y + 0.145)
    bias_via1(cell, xm8["strips"][1], PGATE_Y)

    xmc1 = bias_mos(cell, "nmos", 4, 1, 9.5, N2)
    bias_gate(cell, xmc1, True, CASC_Y + 0.145)
    bias_via1(cell, xmc1["gates"][0], CASC_Y)
    bias_down(cell, xmc1["strips"][0], N2, NBIAS_Y)
    bias_strip(cell, xmc1["strips"][1], xmc1["top"], CASC_Y + 0.145)
    bias_via1(cell, xmc1["strips"][1], CASC_Y)

    # Pair cascode, four fingers
    # The poly bar above joins the fingers, and the sources meet on a Metal1 bar below, which
    # drops once to the pair drain track where the unit's strips leave the channel free.
    xmc2 = bias_mos(cell, "nmos", 16, 1, 13.8, N2, ng=4)
    gates, strips = xmc2["gates"], xmc2["strips"]
    top = xmc2["top"]
    rect(cell, "GatPoly", gates[0] - 0.5, top + 0.18, gates[-1] + 0.5, top + 0.48)
    centred(cell, "Cont", gates[1], top + 0.33, 0.16, 0.16)
    rect(cell, "Metal1", gates[1] - 0.13, top + 0.2, gates[1] + 0.13, CASC_Y + 0.145)
    bias_via1(cell, gates[1], CASC_Y)
    for x in strips[1::2]:
        bias_strip(cell, x, top, PGATE_Y + 0.145)
        bias_via1(cell, x, PGATE_Y)
    bar = N2 - 0.45
    for x in strips[0::2]:
        bias_strip(cell, x, bar, N2)
    rect(cell, "Metal1", strips[0] - 0.08, bar - 0.13, strips[-1] + 0.08, bar + 0.13)
    bias_down(cell, strips[2], bar, PAIR_DRAIN_Y)

    # Detector cascode, unit copy and leak device
    xmc3 = bias_mos(cell, "nmos", 4, 1, 20.0, N2)
    bias_gate(cell, xmc3, True, CASC_Y + 0.145)
    bias_via1(cell, xmc3["gates"][0], CASC_Y)
    bias_down(cell, xmc3["strips"][0], N2, DETECT_DRAIN_Y)
    bias_strip(cell, xmc3["strips"][1], xmc3["top"], SENSE_Y + 0.145)
    bias_via1(cell, xmc3["strips"][1], SENSE_Y)

    xm6 = bias_mos(cell, "nmos", 4, 2, 26.0, N2)
    bias_gate(cell, xm6, False, NBIAS_Y - 0.145)
    bias_via1(cell, xm6["gates"][0], NBIAS_Y)
    bias_down(cell, xm6["strips"][0], N2, DETECT_SOURCE_Y)
    bias_down(cell, xm6["strips"][1], N2, DETECT_DRAIN_Y)

    xm7 = bias_mos(cell, "nmos", 4, 2, 34.0, N2)
    bias_gate(cell, xm7, False, VSS_RAIL[1])
    bias_down(cell, xm7["strips"][0], N2, DETECT_DRAIN_Y)
    bias_strip(cell, xm7["strips"][1], xm7["top"], SENSE_Y + 0.145)
    bias_via1(cell, xm7["strips"][1], SENSE_Y)

    bias_track(cell, NBIAS_Y, xm8["strips"][0], xm6["gates"][0])
    bias_track(cell, DETECT_DRAIN_Y, xmc3["strips"][0], xm7["strips"][0])
    bias_track(cell, DETECT_SOURCE_Y, xm6["strips"][0], DETECT_SOURCE_TURN)
    return xm8, xm7


def draw_mirror_row(cell):
    # PMOS mirror, interdigitated with the detector copy in the middle
    roles = ["dummy", "XM3", "XM4", "XM5", "XM4", "XM3", "dummy"]
    drain_track = {"XM3": CASC_Y, "XM4": PGATE_Y, "XM5": SENSE_Y}
    rail = VDD_RAIL[0]
    for index, role in enumerate(roles):
        device = bias_mos(cell, "pmos", 4, 4, P_LEFT + index * P_PITCH, P)
        source, drain = device["strips"]
        gate = device["gates"][0]
        bias_strip(cell, source, device["top"], rail)
        if role == "dummy":
            bias_strip(cell, drain, device["top"], rail)
            bias_gate(cell, device, True, rail)
            continue
        bias_gate(cell, device, False, PGATE_Y - 0.145)
        bias_via1(cell, gate, PGATE_Y)
        bias_down(cell, drain, P, drain_track[role])


def draw_buffer(cell):
    # Two inverters west of the rows, each NMOS under its PMOS on one gate column
    xinv1n = bias_mos(cell, "nmos", 0.3, 1, -6.0, N2)
    xinv1p = bias_mos(cell, "pmos", 0.3, 0.13, -5.565, P)
    xinv2n = bias_mos(cell, "nmos", 1, 0.3, -3.0, N2)
    xinv2p = bias_mos(cell, "pmos", 0.5, 0.3, -3.0, P)

    for lower, upper in ((xinv1n, xinv1p), (xinv2n, xinv2p)):
        bias_gate(cell, lower, True, P - 0.2)
        bias_gate(cell, upper, False, lower["top"] + 0.2)
        bias_strip(cell, lower["strips"][0], VSS_RAIL[1], N2)
        bias_strip(cell, upper["strips"][0], upper["top"], VDD_RAIL[0])
    bias_via1(cell, xinv1n["gates"][0], SENSE_Y)
    bias_via1(cell, xinv2n["gates"][0], START_Y)

    # START from the first inverter
    bias_strip(cell, xinv1n["strips"][1], xinv1n["top"], START_Y + 0.145)
    bias_via1(cell, xinv1n["strips"][1], START_Y)
    drain = xinv1p["strips"][1]
    pad = P + 0.15
    rect(cell, "Metal1", drain - 0.105, P, drain + 0.105, P + 0.5)
    bias_via1(cell, drain, pad)
    rect(cell, "Metal2", drain - 0.11, START_Y - 0.11, drain + 0.11, pad)

    # BIAS_OK on Metal3 to the north edge
    drain = xinv2n["strips"][1]
    bias_stack(cell, drain, N2 + 0.5)
    rect(cell, "Metal1", drain - 0.105, P, drain + 0.105, P + 0.7)
    bias_stack(cell, drain, P + 0.25)
    rect(cell, "Metal3", drain - BIAS_TRACK / 2, N2 + 0.355, drain + BIAS_TRACK / 2, BIAS_TOP)
    return xinv1n, xinv1p, drain


def draw_resistors(cell):
    # XRD and XR side by side in one orientation, all legs on one pitch
    xrd_x = RES_X
    xr_x = RES_X + XR_OFFSET
    place(cell, "rhigh", {"w": "0.5u", "l": "16.91u", "b": "7"}, db.DTrans(xrd_x, RES_Y))
    place(cell, "rhigh", {"w": "0.5u", "l": "19.96u", "b": "1"}, db.DTrans(xr_x, RES_Y))
    xrd_vss, xrd_signal = xrd_x + 0.25, xrd_x + 5.01
    xr_signal, xr_vss = xr_x + 0.25, xr_x + 0.93
    head = RES_Y - 0.28
    # The eight-leg PCell draws its far head 40 nm lower than the near one.
    far_head = RES_Y - 0.32

    # VSS ends straight down to the rail
    for x in (xrd_vss, xr_vss):
        rect(cell, "Metal1", x - 0.1, VSS_RAIL[1], x + 0.1, head)

    # Signal ends run below the resistors, so no wire crosses a resistor body
    bias_via1(cell, xrd_signal, far_head)
    bias_vertical(cell, "Metal2", xrd_signal, DETECT_SOURCE_LOW, far_head)
    bias_track(cell, DETECT_SOURCE_LOW, DETECT_SOURCE_TURN, xrd_signal)
    bias_vertical(cell, "Metal2", DETECT_SOURCE_TURN, DETECT_SOURCE_LOW, DETECT_SOURCE_Y)
    bias_via1(cell, xr_signal, head)
    bias_vertical(cell, "Metal2", xr_signal, PAIR_SOURCE_LOW, head)
    bias_track(cell, PAIR_SOURCE_LOW, PAIR_SOURCE_TURN, xr_signal)
    bias_vertical(cell, "Metal2", PAIR_SOURCE_TURN, PAIR_SOURCE_LOW, PAIR_SOURCE_Y)


def draw_bias(layout):
    cell = layout.create_cell("bor_bias")
    draw_unit_row(cell)
    xm8, xm7 = draw_cascode_row(cell)
    draw_mirror_row(cell)
    xinv1n, xinv1p, bias_ok_x = draw_buffer(cell)
    draw_resistors(cell)

    # Channel tracks between N2 and P
    bias_track(cell, CASC_Y, P_LEFT + P_PITCH + 4.53, P_LEFT + 5 * P_PITCH + 4.53)
    bias_track(cell, PGATE_Y, xm8["strips"][1], P_LEFT + 5 * P_PITCH + 2.34)
    bias_track(cell, SENSE_Y, xinv1n["gates"][0], xm7["strips"][1])
    bias_track(cell, START_Y, xinv1p["strips"][1], xm8["gates"][0])

    # Rails, taps and well
    rect(cell, "Metal1", BIAS_LEFT, VSS_RAIL[0], BIAS_RIGHT, VSS_RAIL[1])
    bias_tap(cell, BIAS_LEFT + 0.2, BIAS_RIGHT - 0.2, sum(VSS_RAIL) / 2)
    rect(cell, "pSD", BIAS_LEFT + 0.1, VSS_RAIL[0], BIAS_RIGHT - 0.1, VSS_RAIL[1])
    rect(cell, "Metal1", BIAS_LEFT, VDD_RAIL[0], BIAS_RIGHT, VDD_RAIL[1])
    bias_tap(cell, BIAS_LEFT + 0.3, WELL_RIGHT - 0.3, sum(VDD_RAIL) / 2)
    rect(cell, "NWell", BIAS_LEFT, WELL[0], WELL_RIGHT, WELL[1])

    # Ports
    label(cell, "Metal1", "VSS", BIAS_LEFT + 0.3, sum(VSS_RAIL) / 2, 0.2)
    label(cell, "Metal1", "VDD", BIAS_LEFT + 0.3, sum(VDD_RAIL) / 2, 0.2)
    label(cell, "Metal3", "NBIAS", NBIAS_X, BIAS_BOTTOM + 0.1, 0.2)
    label(cell, "Metal3", "BIAS_OK", bias_ok_x, BIAS_TOP - 0.1, 0.2)
    return cell

if __name__ == "__main__":
    write(draw_bias, "bor_bias")
