"""Benches that reach inner nets of the core's flat extraction, through a copy with those nets as ports."""

import os
import re
import subprocess
import sys
from pathlib import Path

from baftrip.model_bench import inputs_text, write_spiceinit
from baftrip.netlist_caps import NetlistError, read_file

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench"
INPUTS = "core_probe.inputs"
PROBE_CELL = "bor_core_probe"


TROUBLE = ("timestep too small", "solution failed", "op failed", "could not be simulated")


class ProbeError(Exception):
    """The core's netlist lacks what a bench reaches for, or a run failed."""


# A split moves one terminal of every matching device onto a net of its own:
# (model, gate net, the two channel nets, the channel net moved, new net, devices expected)
FEEDBACK_SWITCHES = [
    ("sg13_lv_pmos", "ph1eb", {"xp", "outn"}, "outn", "switch_outn", 1),
    ("sg13_lv_pmos", "ph1eb", {"xn", "outp"}, "outp", "switch_outp", 1),
]
PREAMP_TAIL = [("sg13_lv_nmos", "nbias", {"xpre_tail", "vss"}, "vss", "tail_source", 6)]

# bench: deck, inner nets made ports, splits, figures the deck prints
BENCHES = {
    "stability": ("stability_core.sp", ["outn", "outp"], FEEDBACK_SWITCHES, ["phase_margin_deg"]),
    "startup": ("startup_core.sp", [], PREAMP_TAIL, ["settle_us", "unit_ua"]),
    "noise": ("noise_core.sp", ["xp", "xn", "outp", "outn"], [],
              ["rail_gain", "preamp_gain", "integration_ns", "latch_input_mv", "storage_mv", "preamp_mv", "latch_mv",
               "sigma_mv"]),
}


def core_lines(text):
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "bor_core"]]
    if len(starts) != 1:
        raise ProbeError(f"the netlist holds {len(starts)} subcircuits bor_core, not one")
    for end in range(starts[0] + 1, len(lines)):
        if lines[end].lower().startswith(".ends"):
            return lines[starts[0]:end + 1]
    raise ProbeError("bor_core has no .ends")


def probe_netlist(text, exposed, splits):
    """The core's subcircuit as bor_core_probe, with inner nets and split terminals as extra ports."""
    lines = core_lines(text)
    if any(line.startswith("+") for line in lines):
        raise ProbeError("bor_core has continuation lines, which this copy does not join")
    body = [line.split() for line in lines[1:-1]]
    nets = {word.lower() for words in body if words and words[0][0].lower() in "xc" for word in words[1:]}
    missing = [net for net in exposed if net not in nets]
    if missing:
        raise ProbeError(f"bor_core has no net {', '.join(missing)}")

    for model, gate, channel, moved, new, expected in splits:
        found = 0
        for words in body:
            if len(words) < 6 or words[0][0].lower() != "x" or words[5].lower() != model:
                continue
            drain, device_gate, source = (word.lower() for word in words[1:4])
            if device_gate != gate or {drain, source} != channel:
                continue
            terminal = 1 if drain == moved else 3
            words[terminal] = new
            found += 1
        if found != expected:
            raise ProbeError(f"{found} {model} with gate {gate} between {' and '.join(sorted(channel))}, "
                             f"not {expected}")

    ports = lines[0].split()[2:] + exposed + [split[4] for split in splits]
    copied = [f".subckt {PROBE_CELL} {' '.join(ports)}"] + [" ".join(words) for words in body] + [f".ends {PROBE_CELL}"]
    return "\n".join(copied) + "\n"


def figures_from(log, names):
    for line in log.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith("error") or any(words in lowered for words in TROUBLE):
            raise ProbeError(line.strip())
    found = {}
    for name in names:
        values = re.findall(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE)
        if len(values) != 1:
            raise ProbeError(f"the log has {len(values)} values of {name}")
        found[name] = float(values[0])
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m baftrip.core_probe {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    deck, exposed, splits, names = BENCHES[argv[0]]
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        print(f"error: the bench needs the SIGNOFF_ variables of a corner ({error})", file=sys.stderr)
        return 2

    try:
        probe = folder / "bor_core_probe.spice"
        probe.write_text(probe_netlist(read_file(netlist), exposed, splits))
        write_spiceinit(folder)
        (folder / INPUTS).write_text(inputs_text(header, netlist, {}, [probe]))
        done = subprocess.run(["ngspice", "-b", str(BENCH / deck)], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / "ngspice.log").write_text(log)
        if done.returncode != 0:
            raise ProbeError(f"ngspice exited with {done.returncode}, see ngspice.log")
        found = figures_from(log, names)
    except (ProbeError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
