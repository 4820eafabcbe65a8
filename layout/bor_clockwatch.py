# Clock watchdog of Baftrip drawn from the SG13G2 PCells
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import IDENTITY, LAYERS, METALS, MIRROR, PIN, TEXT, centred, label, place, rect, via_stack, write  # noqa: E402

# Watchdog floorplan, bottom to top
# The timer resistor lies alone along the south edge. Above it the two timer capacitors sit side
# by side, the high timer's mirrored about x = 0, and above them one row pair of transistors
# between the VSS and VDD rails. The timers' pass gates, clears and detectors are mirror images
# about the same axis, with CHARGE rising on the axis between them. The Schmitt input and the
# clock buffers sit west of the timers, the output gates east of them.

WATCH_PADS = {"Metal1": (0.21, 0.29), "Metal2": (0.29, 0.22), "Metal3": (0.22, 0.29)}
PLATE_PADS = {metal: (0.4, 0.4) for metal in METALS}
TRACK = 0.22
TRACK_PITCH = 0.5
EDGE = 30.8

# Timer resistor, 36 stripes of rhigh turned to run east-west
# The kit's rhigh model counts each bend as 0.677 um, so 36 x 57.675 um and 35 bends make the
# 2100 um of the design.
RESISTOR = {"w": "0.5u", "l": "57.675u", "b": "35"}
CHARGE_RUN = 0.8
RESISTOR_TO_PLATES = 2.5

# Timer capacitors
MIM_SIDE = 28.6
MIM_GAP = 2.0
MIM_X = MIM_GAP / 2
ISLAND_X = 2.7
PLATE_TAB_X = 5.0
MIM_TO_VSS = 2.6

# Device columns, east half of the timers
# Each entry is the column's left active edge, gate length, gate net, then the PMOS and the NMOS
# as (width, left net, right net) or None. The roles are named per side in TIMER_SIDES.
TIMER_COLUMNS = [
    (1.2, 0.13, "PASS", None, (1.0, "CHARGE", "TIMER")),
    (3.4, 0.13, "CLEAR", (1.0, "CHARGE", "TIMER"), (1.0, "TIMER", "VSS")),
    (5.8, 1.0, "TIMER", (1.0, "QUIET", "VDD"), (0.5, "QUIET", "VSS")),
]
TIMER_SIDES = [
    (IDENTITY, {"TIMER": "TIMER_LOW", "QUIET": "LOW_QUIET", "PASS": "CKB", "CLEAR": "CK"}),
    (MIRROR, {"TIMER": "TIMER_HIGH", "QUIET": "HIGH_QUIET", "PASS": "CK", "CLEAR": "CKB"}),
]
LOGIC_COLUMNS = [
    # Schmitt input and clock buffers
    (-20.0, 0.13, "CLK", (0.5, "VDD", "SCHMITT_P"), (0.3, "VSS", "SCHMITT_N")),
    (-17.5, 0.13, "CLK", (0.5, "SCHMITT_P", "SCHMITT"), (0.3, "SCHMITT_N", "SCHMITT")),
    (-15.0, 0.13, "SCHMITT", (0.3, "VSS", "SCHMITT_P"), (0.3, "SCHMITT_N", "VDD")),
    (-12.5, 0.13, "SCHMITT", (1.0, "VDD", "CK"), (0.5, "VSS", "CK")),
    (-10.0, 0.13, "CK", (1.0, "VDD", "CKB"), (0.5, "VSS", "CKB")),
    # Output gates
    (9.0, 0.13, "LOW_QUIET", (0.5, "VDD", "STOPPED"), (0.5, "VSS", "STOPPED_N")),
    (11.5, 0.13, "HIGH_QUIET", (0.5, "STOPPED", "VDD"), (0.5, "STOPPED_N", "STOPPED")),
    (14.0, 0.13, "STOPPED", (1.0, "VDD", "CLK_OK"), (0.5, "VSS", "CLK_OK")),
]

# Tracks on Metal2 in the three channels
# P is above the PMOS row and N below the NMOS row, each numbered away from its row. G holds the
# gates between the rows, numbered up from the NMOS row.
TRACKS = {
    "P": {"SCHMITT": 0, "VSS": 0, "CK": 0, "CKB": 0, "TIMER_HIGH": 0, "TIMER_LOW": 0,
          "HIGH_QUIET": 0, "LOW_QUIET": 0, "STOPPED": 0, "CLK_OK": 0, "SCHMITT_P": 1, "CHARGE": 1},
    "N": {"SCHMITT": 0, "VDD": 0, "CK": 0, "CKB": 0, "TIMER_HIGH": 0, "TIMER_LOW": 0,
          "HIGH_QUIET": 0, "LOW_QUIET": 0, "STOPPED_N": 0, "CLK_OK": 0, "SCHMITT_N": 1,
          "CHARGE": 1, "STOPPED": 1},
    "G": {"CK": 0, "CKB": 1, "SCHMITT": 2, "HIGH_QUIET": 2, "LOW_QUIET": 3, "CLK": 4,
          "TIMER_HIGH": 4, "TIMER_LOW": 4, "STOPPED": 4},
}

# The timer tracks sit at the far side of the gate channel from the clock tracks, and both clock
# tracks run on past the east timer's vertical, so each timer couples to CK and CKB alike.
CLOCK_REACH = 4.3

# Verticals on Metal3 that join a net's tracks across the rows
VERTICALS = {
    "CLK": -18.35, "SCHMITT": -16.84, "VSS": -14.85, "VDD": -14.34, "CK": -11.84, "CKB": -9.34,
    "HIGH_QUIET": -5.95, "TIMER_HIGH": -ISLAND_X, "CHARGE": 0.0, "TIMER_LOW": ISLAND_X,
    "LOW_QUIET": 5.95, "STOPPED": 12.16, "CLK_OK": 14.66,
}


def watch_via1(cell, x, y):
    via_stack(cell, x, y, "Metal1", "Metal2", WATCH_PADS)


def watch_via2(cell, x, y):
    via_stack(cell, x, y, "Metal2", "Metal3", WATCH_PADS)


def watch_vertical(cell, x, y1, y2):
    rect(cell, "Metal3", x - TRACK / 2, min(y1, y2) - 0.145, x + TRACK / 2, max(y1, y2) + 0.145)


def watch_track(cell, y, x1, x2):
    # A track that is only a via pad is stretched to the Metal2 minimum area
    left, right = min(x1, x2) - 0.145, max(x1, x2) + 0.145
    stretch = max(0.0, 0.7 - (right - left)) / 2
    rect(cell, "Metal2", left - stretch, y - TRACK / 2, right + stretch, y + TRACK / 2)


def watch_rail_stack(cell, x, y):
    # Metal2 and Metal3 pads at their minimum area
    via_stack(cell, x, y, "Metal1", "Metal3", PLATE_PADS)


def watch_text(cell, name, text, x, y):
    # Text alone, so that the net keeps its name without becoming a port
    cell.shapes(cell.layout().layer(LAYERS[name][0], TEXT)).insert(db.DText(text, x, y))


def watch_tap(cell, y, x1, x2, substrate):
    rect(cell, "Activ", x1, y - 0.2, x2, y + 0.2)
    if substrate:
        rect(cell, "pSD", x1 - 0.1, y - 0.3, x2 + 0.1, y + 0.3)
    x = x1 + 0.25
    while x + 0.25 <= x2:
        centred(cell, "Cont", x, y, 0.16, 0.16)
        x += 0.5


class Watchdog:
    def __init__(self, layout):
        self.cell = layout.create_cell("bor_clockwatch")
        self.terminals = {}

        # Resistor at the south edge, its contacts at the east end
        resistor = layout.create_cell("rhigh", "SG13_dev", RESISTOR)
        box = resistor.dbbox().transformed(db.DTrans(db.DTrans.R90))
        shift = db.DTrans(round(-box.center().x, 2), -box.bottom)
        pins = db.Region(resistor.begin_shapes_rec(layout.layer(LAYERS["Metal1"][0], PIN)))
        turned = shift * db.DTrans(db.DTrans.R90)
        contacts = sorted((turned * piece.to_dtype(layout.dbu).bbox().center() for piece in pins.each_merged()),
                          key=lambda point: point.y)
        self.cell.insert(db.DCellInstArray(resistor.cell_index(), turned))
        self.supply_contact, self.charge_contact = contacts
        self.resistor_top = box.height()
        self.resistor_east = box.width() / 2

        # Heights of the plates, rails, channels and rows
        self.charge_y = self.resistor_top + CHARGE_RUN
        self.mim_bottom = self.resistor_top + RESISTOR_TO_PLATES
        self.mim_top = self.mim_bottom + MIM_SIDE
        self.vss_y = self.mim_top + MIM_TO_VSS
        n_tracks = [self.vss_y + 1.4 - k * TRACK_PITCH for k in range(2)]
        self.n_bottom = n_tracks[0] + 0.55
        self.n_top = self.n_bottom + 1.0
        g_tracks = [self.n_top + 0.55 + k * TRACK_PITCH for k in range(5)]
        self.p_bottom = g_tracks[-1] + 0.55
        self.p_top = self.p_bottom + 1.0
        p_tracks = [self.p_top + 0.55 + k * TRACK_PITCH for k in range(2)]
        self.vdd_y = p_tracks[-1] + 0.9
        self.top = self.vdd_y + 0.7
        self.track_y = {"P": p_tracks, "N": n_tracks, "G": g_tracks}

    def track(self, channel, net):
        return self.track_y[channel][TRACKS[channel][net]]

    def terminal(self, channel, net, x):
        self.terminals.setdefault((channel, net), []).append(x)

    def device(self, kind, size, x0, l, side):
        # Strips go away from the gate channel, to the rail or to their net's track
        w, left, right = size
        y = self.p_bottom if kind == "pmos" else self.n_top - w
        place(self.cell, kind, {"w": f"{w}u", "l": f"{l}u", "ng": "1"}, side * db.DTrans(x0, y))
        sign = -1 if side == MIRROR else 1
        channel = "P" if kind == "pmos" else "N"
        rail = "VDD" if kind == "pmos" else "VSS"
        edge = y + w if kind == "pmos" else y
        for offset, net in ((0.15, left), (l + 0.53, right)):
            x = sign * (x0 + offset)
            if net == rail:
                end = self.vdd_y if kind == "pmos" else self.vss_y
            else:
                end = self.track(channel, net)
                watch_via1(self.cell, x, end)
                self.terminal(channel, net, x)
            rect(self.cell, "Metal1", x - 0.08, edge, x + 0.08, end)

    def column(self, x0, l, gate, pmos, nmos, side=IDENTITY):
        if pmos:
            self.device("pmos", pmos, x0, l, side)
        if nmos:
            self.device("nmos", nmos, x0, l, side)

        # Gate from row to row, with its contact on the gate net's track
        sign = -1 if side == MIRROR else 1
        x = sign * (x0 + 0.34 + l / 2)
        y = self.track("G", gate)
        low = self.n_top if nmos else y - 0.15
        high = self.p_bottom if pmos else y + 0.15
        rect(self.cell, "GatPoly", x - l / 2, low, x + l / 2, high)
        centred(self.cell, "GatPoly", x, y, max(l, 0.3), 0.3)
        centred(self.cell, "Cont", x, y, 0.16, 0.16)
        centred(self.cell, "Metal1", x, y, 0.3, 0.3)
        watch_via1(self.cell, x, y)
        self.terminal("G", gate, x)

    def capacitor(self, side, timer):
        # Top plate up through an island of Metal5, bottom plate on a tab into the VSS rail
        cell, top = self.cell, self.mim_top
        plate = {"w": f"{MIM_SIDE}u", "l": f"{MIM_SIDE}u"}
        place(cell, "cmim", plate, side * db.DTrans(MIM_X, self.mim_bottom))
        sign = -1 if side == MIRROR else 1
        island = sign * ISLAND_X
        island_y = top + 1.6
        centred(cell, "TopMetal1", island, top + 0.7, 1.8, 3.6)
        centred(cell, "TopVia1", island, island_y, 0.42, 0.42)
        centred(cell, "Metal5", island, island_y, 1.2, 1.4)
        via_stack(cell, island, island_y, "Metal3", "Metal5", PLATE_PADS)
        watch_vertical(cell, island, island_y, self.track("P", timer))
        watch_text(cell, "Metal3", timer, island, island_y)

        tab = sign * PLATE_TAB_X
        rect(cell, "Metal5", tab - 0.5, top + 0.3, tab + 0.5, self.vss_y + 0.3)
        via_stack(cell, tab, self.vss_y, "Metal1", "Metal5", PLATE_PADS)

    def resistor_wiring(self):
        # CHARGE north of the resistor and west to the axis
        cell = self.cell
        x, y = self.charge_contact.x, self.charge_contact.y
        watch_via1(cell, x, y)
        rect(cell, "Metal2", x - 0.145, y, x + 0.145, self.charge_y + TRACK / 2)
        watch_track(cell, self.charge_y, 0.0, x)
        watch_via2(cell, 0.0, self.charge_y)
        watch_vertical(cell, 0.0, self.charge_y, self.track("P", "CHARGE"))

        # Supply end up the east edge
        rail_y = self.vdd_y
        line = round(self.resistor_east + 0.6, 2)
        x, y = self.supply_contact.x, self.supply_contact.y
        watch_via1(cell, x, y)
        watch_track(cell, y, x, line)
        watch_via2(cell, line, y)
        watch_vertical(cell, line, y, rail_y)
        watch_rail_stack(cell, line, rail_y)

    def verticals(self):
        # Vias at the net's own tracks, and the ends that leave the channels
        cell = self.cell
        pin_end = self.top - 0.145
        ends = {"CLK": pin_end, "CLK_OK": pin_end, "VSS": self.vss_y, "VDD": self.vdd_y}
        for net, x in VERTICALS.items():
            ys = []
            for channel in ("P", "N", "G"):
                if (channel, net) in self.terminals:
                    y = self.track(channel, net)
                    watch_via2(cell, x, y)
                    self.terminal(channel, net, x)
                    ys.append(y)
            if net in ends:
                ys.append(ends[net])
            if net in ("VSS", "VDD"):
                watch_rail_stack(cell, x, ends[net])
            if net not in ("CHARGE", "TIMER_HIGH", "TIMER_LOW"):
                watch_vertical(cell, x, min(ys), max(ys))

    def tracks(self):
        for net in ("CK", "CKB"):
            self.terminal("G", net, CLOCK_REACH)
        for (channel, net), xs in self.terminals.items():
            watch_track(self.cell, self.track(channel, net), min(xs), max(xs))

    def rails(self):
        cell = self.cell
        for y in (self.vss_y, self.vdd_y):
            rect(cell, "Metal1", -EDGE, y - 0.4, EDGE, y + 0.4)
        watch_tap(cell, self.vss_y, -EDGE + 0.5, EDGE - 0.5, True)
        watch_tap(cell, self.vdd_y, -EDGE + 0.5, EDGE - 0.5, False)
        rect(cell, "NWell", -EDGE + 0.2, self.p_bottom - 0.5, EDGE - 0.2, self.vdd_y + 0.6)

    def ports(self):
        cell = self.cell
        for net in ("CLK", "CLK_OK"):
            label(cell, "Metal3", net, VERTICALS[net], self.top - 0.1, 0.2)
        label(cell, "Metal1", "VDD", -EDGE + 0.3, self.vdd_y, 0.4)
        label(cell, "Metal1", "VSS", -EDGE + 0.3, self.vss_y, 0.4)


def named(size, roles):
    if size is None:
        return None
    width, left, right = size
    return width, roles.get(left, left), roles.get(right, right)


def draw_clockwatch(layout):
    watchdog = Watchdog(layout)
    for side, roles in TIMER_SIDES:
        for x0, l, gate, pmos, nmos in TIMER_COLUMNS:
            watchdog.column(x0, l, roles[gate], named(pmos, roles), named(nmos, roles), side)
        watchdog.capacitor(side, roles["TIMER"])
    for column in LOGIC_COLUMNS:
        watchdog.column(*column)
    watchdog.resistor_wiring()
    watchdog.verticals()
    watchdog.tracks()
    watchdog.rails()
    watchdog.ports()
    return watchdog.cell


if __name__ == "__main__":
    write(draw_clockwatch, "bor_clockwatch")
