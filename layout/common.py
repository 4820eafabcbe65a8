# Layers and drawing primitives shared by the block scripts
import os

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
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


def write(draw, name):
    os.makedirs("build/layout", exist_ok=True)
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    draw(layout)
    layout.write(f"build/layout/{name}.gds")
