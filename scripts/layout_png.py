"""Render one cell of a GDS to a small PNG in the PDK's layer colours.

Usage: $PYTHON_EXE scripts/layout_png.py LAYOUT.gds CELL OUT.png
   or: klayout -zz -r scripts/layout_png.py -rd gds=LAYOUT.gds -rd cell=CELL -rd png=OUT.png
"""
import os
import sys

try:
    import klayout.db as db
    import klayout.lay as lay
except ImportError:
    import pya as db
    import pya as lay

WIDTH = 800
HIDDEN = {14, 40, 51, 63, 189}
OUTLINED = {31}
LAYER_PROPERTIES = os.path.join(
    os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"
)


def render(gds, cell_name, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, False)
    cellview = view.cellview(index)
    layout = cellview.layout()
    cell = layout.cell(cell_name)
    if cell is None:
        raise SystemExit(f"no cell {cell_name} in {gds}")
    cellview.cell = cell

    if os.path.exists(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)

    # Solid fills in the kit's colours, wells as outlines, markers and implants hidden
    # Stipples cost several times the bytes in a PNG and blur at this scale.
    properties = view.begin_layers()
    while not properties.at_end():
        node = properties.current().dup()
        layer = node.source_layer
        node.dither_pattern = 1 if layer in OUTLINED else 0
        node.visible = layer not in HIDDEN
        view.set_layer_properties(properties, node)
        properties.next()

    view.max_hier()
    view.zoom_box(cell.dbbox().enlarged(0.5, 0.5))
    box = cell.dbbox().enlarged(0.5, 0.5)
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    variables = globals()
    if all(name in variables for name in ("gds", "cell", "png")):
        render(variables["gds"], variables["cell"], variables["png"])
    elif len(sys.argv) == 4:
        render(*sys.argv[1:4])
    else:
        raise SystemExit(__doc__)
