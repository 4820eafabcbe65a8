"""Magic extraction of two TopMetal1 strips and of the divider, with and without no-fill markers."""

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "fill-probe"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
NOFILL = 23
PORTS = ROOT / "netlist" / "bor_divider.sp"

EXTRACT = """crashbackups stop
drc off
gds read {gds}
load {cell}
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o {spice}
quit -noprompt
"""


class ProbeError(Exception):
    """Magic failed or wrote no netlist."""


def extract(gds, cell, name):
    spice = OUT / f"{name}.spice"
    spice.unlink(missing_ok=True)
    script = OUT / f"{name}.tcl"
    script.write_text(EXTRACT.format(gds=gds.name, cell=cell, spice=spice.name))
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), script.name],
                          cwd=OUT, capture_output=True, text=True)
    (OUT / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not spice.is_file():
        raise ProbeError(f"magic failed on {gds.name}, see {name}.log")
    return spice.read_text()


# Two strips at the divider's row pitch
# Each strip is 2.52 um wide and 70 um long, so the gap is 1.98 um as between the divider's rows.
# The MIM variant puts a row of 3 x 3 um units under each strip on a Metal5 plate of its own.

def draw_strips(name, marked, units):
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    cell = layout.create_cell(name)

    def rect(number, datatype, x1, y1, x2, y2):
        cell.shapes(layout.layer(number, datatype)).insert(db.DBox(x1, y1, x2, y2))

    for net, y in (("A", 0.0), ("B", 4.5)):
        rect(126, 0, 0, y + 0.24, 70, y + 2.76)
        cell.shapes(layout.layer(126, 25)).insert(db.DText(net, 1.0, y + 1.5))
        if units:
            rect(67, 0, -0.6, y - 0.6, 71.1, y + 3.6)
            cell.shapes(layout.layer(67, 25)).insert(db.DText("BOT" + net, 0.0, y - 0.3))
            for column in range(16):
                x = column * 4.5
                rect(36, 0, x, y, x + 3, y + 3)
                rect(129, 0, x + 0.5, y + 0.5, x + 2.5, y + 2.5)
    if marked:
        rect(126, NOFILL, -2, -2, 72, 9.5)
    gds = OUT / f"{name}.gds"
    layout.write(str(gds))
    return gds


def couplings(text):
    return [" ".join(line.split()[1:4]) for line in text.splitlines() if line[:1] == "C"]


# Divider as drawn and with every no-fill marker removed
# Magic lists the ports in label order, so the subcircuit line takes the schematic's order, and
# the MOS get pre_layout=0 as in the extracted netlist that the benches simulate.

def divider_copy(view):
    layout = db.Layout()
    layout.read(str(ROOT / "build" / "layout" / "bor_divider.gds"))
    if view == "open":
        for index in layout.layer_indexes():
            if layout.get_info(index).datatype == NOFILL:
                layout.clear_layer(index)
    gds = OUT / f"divider_{view}.gds"
    layout.write(str(gds))
    return gds


def simulation_netlist(text):
    ports = next(line.split()[2:] for line in PORTS.read_text().splitlines() if line.startswith(".subckt"))
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "bor_divider"]:
            if sorted(words[2:]) != sorted(ports):
                raise ProbeError(f"Magic's ports {words[2:]} are not the schematic's {ports}")
            line = " ".join([".subckt", "bor_divider"] + ports)
        line = line.split(" $ ")[0]
        if words and words[0][:1] == "X" and any(word.startswith("sg13_lv_") for word in words):
            line += " pre_layout=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        for units in (False, True):
            for marked in (False, True):
                name = ("mim" if units else "strips") + ("_marked" if marked else "")
                text = extract(draw_strips(name, marked, units), name, name)
                print(f"{name}: " + "; ".join(couplings(text)))
        for view in ("marked", "open"):
            text = extract(divider_copy(view), "bor_divider", f"divider_{view}")
            (OUT / f"bor_divider_{view}.spice").write_text(simulation_netlist(text))
            print(f"wrote {OUT / f'bor_divider_{view}.spice'}")
    except ProbeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
