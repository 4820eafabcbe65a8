# Floorplan and wiring of the Baftrip core
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import IDENTITY, LAYERS, MIRROR, PIN, TEXT, label, rect, via_stack, write  # noqa: E402
import bor_bias  # noqa: E402
import bor_clockgen  # noqa: E402
import bor_clockwatch  # noqa: E402
import bor_divider  # noqa: E402
import bor_latch  # noqa: E402
import bor_preamp  # noqa: E402

# Placement
# The divider is drawn at the origin, and its axis of symmetry is the core's. The preamplifier and
# the latch follow on the axis above it, and the clock generator, the watchdog and the bias sit in
# one row beyond the latch.
AXIS = bor_divider.DIVIDER_CENTRE_X
PREAMP_Y = 66.0
LATCH_Y = 102.0
AROUND_AXIS = db.DTrans(MIRROR, 2 * AXIS, 0)

# Top plates to the preamplifier
# XP leaves its bus on TopMetal2 over a Metal5 shield on VSS and drops to the gate track of INP
# on Metal3. XN is its mirror image about the axis.
ROUTE_Y = 55.0
INPUT_X = AXIS - 7.05
INPUT_Y = PREAMP_Y - 2.9
SHIELD_END = INPUT_X - 1.4

# Preamplifier outputs to the latch inputs, on Metal2 over the loads
OUTPUT_X = AXIS - 6.4
OUTPUT_TURN_Y = PREAMP_Y + 31.2
LATCH_INPUT_X = AXIS - 2.03
LATCH_INPUT_Y = LATCH_Y - 0.9

# Supplies
# VSS runs up the left side on Metal4, between the top-plate bus and the divider's clock lines,
# and VDD up the right side on Metal5.
VSS_X = -8.0
VDD_X = 86.0
SUPPLY_WIDTH = 2.0
CORE_LEFT = -20.0

# Divider clock lines down the left side, outside the VSS line
DIVIDER_CLOCK_X = {"PH1": -10.0, "PH1B": -11.0, "PH2": -12.0, "PH2B": -13.0}

# Early phases down the right side to the preamplifier's phase lines, NBIAS beyond them
PH1E_X, PH1EB_X = 47.0, 48.0
NBIAS_X = 57.0
OUTPUT_SHIELD = AXIS + 10.25

# Top row and the channel under it
# Each line leaves its pin on Metal4, turns along the channel on Metal3 and leaves it on Metal4.
# The supplies of the top row run along the channel on Metal5 and reach each block's rails at the
# block's left end.
CHANNEL_Y = {"PH1": 125.0, "PH1B": 125.8, "PH2": 126.6, "PH2B": 127.4, "PH1E": 128.2, "PH1EB": 129.0,
             "NBIAS": 129.8}
ROW_VSS_Y, ROW_VDD_Y = 131.0, 132.2
ROW_Y = 133.0
ROW_GAP = 5.0
CLOCK_LINE_Y = 40.0

PADS = {metal: (0.39, 0.39) for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")}


def metal_via(cell, x, y, bottom, top, trans=IDENTITY):
    via_stack(cell, x, y, bottom, top, PADS, trans)


def top_metal_stack(cell, x, y, trans=IDENTITY):
    # TopMetal2 down to Metal3
    for name, size in (("TopMetal2", 2.0), ("TopVia2", 0.9), ("TopMetal1", 1.9), ("TopVia1", 0.42),
                       ("Metal5", 0.8)):
        rect(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2, trans)
    metal_via(cell, x, y, "Metal3", "Metal5", trans)


def vertical(cell, name, x, y1, y2, width=0.4):
    rect(cell, name, x - width / 2, y1 - width / 2, x + width / 2, y2 + width / 2)


def horizontal(cell, name, y, x1, x2, width=0.4):
    rect(cell, name, x1 - width / 2, y - width / 2, x2 + width / 2, y + width / 2)


def port(cell, name, text, x, y):
    label(cell, name, text, x, y, 0.4, TEXT)


def place_block(core, block, x, y):
    core.insert(db.DCellInstArray(block.cell_index(), db.DTrans(x, y)))


def draw_top_plates(core):
    for trans in (IDENTITY, AROUND_AXIS):
        bus_x = bor_divider.BUS_X
        half = bor_divider.BUS_WIDTH / 2
        rect(core, "TopMetal2", bus_x - half, bor_divider.BUS_TOP - 1.0, bus_x + half, ROUTE_Y + 1.3, trans)
        rect(core, "TopMetal2", bus_x - half, ROUTE_Y - 1.3, INPUT_X + 1.0, ROUTE_Y + 1.3, trans)
        top_metal_stack(core, INPUT_X, ROUTE_Y, trans)
        rect(core, "Metal3", INPUT_X - 0.2, ROUTE_Y, INPUT_X + 0.2, INPUT_Y, trans)
        metal_via(core, INPUT_X, INPUT_Y, "Metal2", "Metal3", trans)

        # Shield under the route, tied to the divider's VSS grid
        rect(core, "Metal5", bus_x - half - 1.0, ROUTE_Y - 1.8, SHIELD_END, ROUTE_Y + 1.8, trans)
        grid_top = bor_divider.DIVIDER_ROWS * bor_divider.DIVIDER_ROW_PITCH + bor_divider.DIVIDER_UNIT
        rect(core, "Metal4", 10.0, grid_top, 11.0, ROUTE_Y + 0.5, trans)
        metal_via(core, 10.5, ROUTE_Y, "Metal4", "Metal5", trans)


def draw_outputs(core):
    for trans in (IDENTITY, AROUND_AXIS):
        preamp_top = PREAMP_Y + bor_preamp.LOAD_Y - 0.12
        rect(core, "Metal2", OUTPUT_X - 0.15, preamp_top - 0.2, OUTPUT_X + 0.15, OUTPUT_TURN_Y + 0.15, trans)
        rect(core, "Metal2", OUTPUT_X - 0.15, OUTPUT_TURN_Y - 0.15, LATCH_INPUT_X + 0.15, OUTPUT_TURN_Y + 0.15,
             trans)
        rect(core, "Metal2", LATCH_INPUT_X - 0.15, OUTPUT_TURN_Y - 0.15, LATCH_INPUT_X + 0.15, LATCH_INPUT_Y,
             trans)


def draw_divider_clocks(core, top_y):
    for net, x in DIVIDER_CLOCK_X.items():
        track_y = bor_divider.DIVIDER_CLOCK_Y[net]
        vertical(core, "Metal4", x, track_y, CHANNEL_Y[net])
        metal_via(core, x, track_y, "Metal3", "Metal4")
        horizontal(core, "Metal3", track_y, x, bor_divider.DIVIDER_TRACK_LEFT + 0.3, width=0.6)


def draw_early_phases(core, top_y):
    preamp_right = AXIS + 10.0
    for net, x in (("PH1E", PH1E_X), ("PH1EB", PH1EB_X)):
        y = PREAMP_Y + (bor_preamp.PH1E_Y if net == "PH1E" else bor_preamp.PH1EB_Y)
        rect(core, "Metal3", preamp_right - 0.5, y - 0.2, x + 0.2, y + 0.2)
        metal_via(core, x, y, "Metal3", "Metal4")
        vertical(core, "Metal4", x, y, CHANNEL_Y[net])


def draw_bias_line(core, top_y):
    y = PREAMP_Y + bor_preamp.NBIAS_Y
    rect(core, "Metal2", AXIS + 13.0, y - 0.19, NBIAS_X, y + 0.19)
    metal_via(core, NBIAS_X, y, "Metal2", "Metal4")
    vertical(core, "Metal4", NBIAS_X, y, CHANNEL_Y["NBIAS"])


def draw_supplies(core, top_y):
    low = bor_divider.DIVIDER_TRACK_Y["VSS"] - 0.3
    vss_y, vdd_y, vref_y = (bor_divider.DIVIDER_TRACK_Y[net] for net in ("VSS", "VDD", "VREF"))
    right = bor_divider.DIVIDER_TRACK_RIGHT
    rect(core, "Metal4", VSS_X - SUPPLY_WIDTH / 2, low, VSS_X + SUPPLY_WIDTH / 2, top_y)
    horizontal(core, "Metal4", vss_y, VSS_X, bor_divider.DIVIDER_TRACK_LEFT + 0.3, width=0.6)
    rect(core, "Metal5", VDD_X - SUPPLY_WIDTH / 2, vdd_y - 0.3, VDD_X + SUPPLY_WIDTH / 2, top_y)
    horizontal(core, "Metal4", vdd_y, right - 0.3, VDD_X, width=0.6)
    metal_via(core, VDD_X, vdd_y, "Metal4", "Metal5")

    # Reference out to the left edge on Metal5, under the clock lines
    metal_via(core, bor_divider.DIVIDER_TRACK_LEFT + 0.5, vref_y, "Metal4", "Metal5")
    horizontal(core, "Metal5", vref_y, CORE_LEFT, bor_divider.DIVIDER_TRACK_LEFT + 0.5, width=0.6)
    port(core, "Metal5", "VREF", CORE_LEFT + 0.5, vref_y)

    # Preamplifier: VSS rail from the left, VDD strap at the centre from the right
    rail_y = PREAMP_Y + sum(bor_preamp.VSS_RAIL) / 2
    horizontal(core, "Metal4", rail_y, VSS_X, AXIS - 13.5, width=0.6)
    metal_via(core, AXIS - 13.5, rail_y, "Metal1", "Metal4")
    strap_y = PREAMP_Y + bor_preamp.LOAD_Y - 0.29
    metal_via(core, AXIS, strap_y, "Metal1", "Metal5")
    horizontal(core, "Metal5", strap_y, AXIS, VDD_X, width=0.6)

    # Latch: substrate bar from the left, VDD track from the right
    tap_y = LATCH_Y - 1.7
    horizontal(core, "Metal4", tap_y, VSS_X, AXIS - 8.6, width=0.5)
    metal_via(core, AXIS - 8.6, tap_y, "Metal1", "Metal4")
    vdd_track_y = LATCH_Y + 12.86
    metal_via(core, AXIS + 7.7, vdd_track_y, "Metal2", "Metal5")
    horizontal(core, "Metal5", vdd_track_y, AXIS + 7.7, VDD_X, width=0.6)

    port(core, "Metal4", "VSS", VSS_X, 0.0)
    port(core, "Metal5", "VDD", VDD_X, 0.0)

    # Screens between the preamplifier outputs and the lines beside them
    for x in (2 * AXIS - OUTPUT_SHIELD, OUTPUT_SHIELD):
        vertical(core, "Metal4", x, PREAMP_Y + bor_preamp.LOAD_Y, tap_y)
    horizontal(core, "Metal4", tap_y, AXIS + 8.6, OUTPUT_SHIELD, width=0.5)
    metal_via(core, AXIS + 8.6, tap_y, "Metal1", "Metal4")


def pins(cell):
    """Pin centres of a drawn block by their text, in the block's own coordinates."""
    found = {}
    layout = cell.layout()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != PIN:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = (shape.text_dpos.x, shape.text_dpos.y)
    return found


def rail_drop(core, x_edge, y, channel_y, offset):
    # The block's Metal1 rail, out past its left end and down to the channel
    x = x_edge - offset
    rect(core, "Metal1", x - 0.3, y - 0.3, x_edge + 0.2, y + 0.3)
    metal_via(core, x, y, "Metal1", "Metal3")
    vertical(core, "Metal3", x, channel_y, y)
    metal_via(core, x, channel_y, "Metal3", "Metal5")


def channel_line(core, net, pin, to_x):
    y = CHANNEL_Y[net]
    metal_via(core, pin[0], pin[1], "Metal3", "Metal4")
    vertical(core, "Metal4", pin[0], y, pin[1])
    metal_via(core, pin[0], y, "Metal3", "Metal4")
    horizontal(core, "Metal3", y, min(pin[0], to_x), max(pin[0], to_x))
    metal_via(core, to_x, y, "Metal3", "Metal4")


def draw_top_row(core, layout, latch):
    clockgen = bor_clockgen.draw_clockgen(layout)
    watch = bor_clockwatch.draw_clockwatch(layout)
    bias = bor_bias.draw_bias(layout)
    boxes = {cell.name: cell.dbbox() for cell in (clockgen, watch, bias)}

    # STROBE straight above the latch's own pin
    clock_pins = pins(clockgen)
    clock_x = AXIS - clock_pins["STROBE"][0]
    clock_y = ROW_Y - boxes["bor_clockgen"].bottom
    watch_x = clock_x + boxes["bor_clockgen"].left - ROW_GAP - boxes["bor_clockwatch"].right
    watch_y = ROW_Y - boxes["bor_clockwatch"].bottom
    bias_x = clock_x + boxes["bor_clockgen"].right + ROW_GAP - boxes["bor_bias"].left
    bias_y = ROW_Y - boxes["bor_bias"].bottom
    place_block(core, clockgen, clock_x, clock_y)
    place_block(core, watch, watch_x, watch_y)
    place_block(core, bias, bias_x, bias_y)

    def at(cell, origin, name):
        x, y = pins(cell)[name]
        return origin[0] + x, origin[1] + y

    clock_at = (clock_x, clock_y)
    watch_at = (watch_x, watch_y)
    bias_at = (bias_x, bias_y)

    # Clock lines
    for net, x in DIVIDER_CLOCK_X.items():
        channel_line(core, net, at(clockgen, clock_at, net), x)
    channel_line(core, "PH1E", at(clockgen, clock_at, "PH1E"), PH1E_X)
    channel_line(core, "PH1EB", at(clockgen, clock_at, "PH1EB"), PH1EB_X)
    channel_line(core, "NBIAS", at(bias, bias_at, "NBIAS"), NBIAS_X)
    strobe = at(clockgen, clock_at, "STROBE")
    latch_strobe = LATCH_Y + pins(latch)["STROBE"][1]
    metal_via(core, strobe[0], strobe[1], "Metal3", "Metal4")
    vertical(core, "Metal4", strobe[0], latch_strobe, strobe[1])
    metal_via(core, strobe[0], latch_strobe, "Metal3", "Metal4")

    # CLK to the clock generator and the watchdog over the top of the row
    clk_gen = at(clockgen, clock_at, "CLK")
    clk_watch = at(watch, watch_at, "CLK")
    top = ROW_Y + max(box.height() for box in boxes.values()) + 2.0
    for x, y in (clk_gen, clk_watch):
        metal_via(core, x, y, "Metal3", "Metal4")
        vertical(core, "Metal4", x, y, top)
    horizontal(core, "Metal4", top, clk_watch[0], clk_gen[0])
    port(core, "Metal4", "CLK", clk_watch[0], top)

    # Outputs of the row
    for cell, origin, name in ((watch, watch_at, "CLK_OK"), (bias, bias_at, "BIAS_OK")):
        x, y = at(cell, origin, name)
        vertical(core, "Metal3", x, y, y + 1.5, width=0.5)
        port(core, "Metal3", name, x, y + 1.5)

    # Supplies of the row
    left = watch_x + boxes["bor_clockwatch"].left - 3.0
    horizontal(core, "Metal5", ROW_VSS_Y, left, VSS_X, width=0.8)
    metal_via(core, VSS_X, ROW_VSS_Y, "Metal4", "Metal5")
    horizontal(core, "Metal5", ROW_VSS_Y, VSS_X, bias_x + boxes["bor_bias"].left - 0.8, width=0.8)
    horizontal(core, "Metal5", ROW_VDD_Y, left, VDD_X, width=0.8)
    for cell, origin in ((watch, watch_at), (clockgen, clock_at), (bias, bias_at)):
        edge = origin[0] + cell.dbbox().left
        rail_drop(core, edge, at(cell, origin, "VSS")[1], ROW_VSS_Y, 1.2)
        rail_drop(core, edge, at(cell, origin, "VDD")[1], ROW_VDD_Y, 2.4)
    return top


def draw_decision(core):
    x, y = AXIS - 3.975, LATCH_Y + 16.59
    metal_via(core, x, y, "Metal3", "Metal5")
    horizontal(core, "Metal5", y, CORE_LEFT, x, width=0.4)
    port(core, "Metal5", "DEC", CORE_LEFT + 0.5, y)
    port(core, "Metal4", "PH1", DIVIDER_CLOCK_X["PH1"], -20.0)


def draw_core(layout):
    core = layout.create_cell("bor_core")
    divider = bor_divider.draw_divider(layout)
    preamp = bor_preamp.draw_preamp(layout)
    latch = bor_latch.draw_latch(layout)
    place_block(core, divider, 0.0, 0.0)
    place_block(core, preamp, AXIS, PREAMP_Y)
    place_block(core, latch, AXIS, LATCH_Y)

    top_y = ROW_VDD_Y
    draw_top_row(core, layout, latch)
    draw_decision(core)
    draw_top_plates(core)
    draw_outputs(core)
    draw_divider_clocks(core, top_y)
    draw_early_phases(core, top_y)
    draw_bias_line(core, top_y)
    draw_supplies(core, top_y)
    return core


if __name__ == "__main__":
    write(draw_core, "bor_core")
