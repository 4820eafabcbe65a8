"""Initial conditions that start the synthesised deglitch counter released, with a count of zero.

The supply bench starts from this state instead of waiting eight clocks for a release after
reset. Its measurement still checks that BOR stays low through the run, which proves the state.
"""

import argparse
import sys
from pathlib import Path

FLOP = "sg13g2_dfrbpq_1"
INVERTER = "sg13g2_inv_1"


class NetlistError(Exception):
    """The counter netlist does not have the structure whose released state we know."""


def cells(netlist_text):
    """(instance, pins, cell) for every instance line of the counter netlist."""
    found = []
    for line in netlist_text.splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X"):
            found.append((words[0], words[1:-1], words[-1]))
    return found


def released_levels(netlist_text):
    """Stored level of each flip-flop, {instance: 0 or 1}, for BOR low and every count bit low."""
    instances = cells(netlist_text)
    flops = {pins[0]: name for name, pins, cell in instances if cell == FLOP}
    if not flops:
        raise NetlistError(f"no {FLOP} in the counter netlist")

    levels = {}
    for net, name in flops.items():
        if net.startswith("count."):
            levels[name] = 0
    if "bor" in flops:
        levels[flops["bor"]] = 0
    else:
        drivers = [pins[1] for name, pins, cell in instances if cell == INVERTER and pins[0] == "bor"]
        if len(drivers) != 1 or drivers[0] not in flops:
            raise NetlistError("bor is neither a flip-flop output nor an inverted one")
        levels[flops[drivers[0]]] = 1

    if len(levels) != len(flops):
        unknown = sorted(set(flops.values()) - set(levels))
        raise NetlistError(f"flip-flops that hold neither BOR nor a count bit: {', '.join(unknown)}")
    return levels


def initial_conditions(levels, path):
    """.ic lines that hold each flip-flop's master at the inverse of its stored level, CLK high.

    With CLK (PH1) high the master holds and the slave follows it through its transmission
    gate, so Q is the inverse of the master's node net6 and that node alone sets the state.
    The deck sets vstart, its rail at time zero.
    """
    lines = ["* Released state of the deglitch counter, written by baftrip.released from the build"]
    for name, level in sorted(levels.items()):
        lines.append(f".ic v({path}.{name.lower()}.net6)={'0' if level else '{vstart}'}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write .ic lines that start the counter released.")
    parser.add_argument("netlist", help="the synthesised counter netlist")
    parser.add_argument("output")
    parser.add_argument("--path", default="xdut.xcount", help="the counter's instance path in the benches")
    args = parser.parse_args(argv)
    try:
        levels = released_levels(Path(args.netlist).read_text())
    except (OSError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    Path(args.output).write_text(initial_conditions(levels, args.path))
    return 0


if __name__ == "__main__":
    sys.exit(main())
