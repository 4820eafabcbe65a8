"""The model bench: block simulations at one corner, the model's parameters from them, and its figures."""

import math
import os
import re
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

from baftrip import measure, model
from baftrip.netlist_caps import NetlistError, input_wiring, read_divider, read_file, unit_geometries

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "netlist" / "bor_core.sp"
STIMULUS = ROOT / "bench" / "stimulus.inc"
RAIL_AT_TRIP = 1.080
VREF_SOURCE_OHMS = 10e3
PREAMP_SAMPLES = 100
PREAMP_MISMATCH_SEED = 11
LATCH_GROUP = 4
LATCH_MISMATCH_SEEDS = range(21, 31)
LATCH_STEPS = 8
LATCH_SPAN = 0.04
TRIP_LOW, TRIP_HIGH = 0.984, 1.176
TRIP_DECISIONS = 10

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]


class BenchError(Exception):
    """A block simulation failed or printed no value that the model can use."""


# Running ngspice

def write_spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {KIT / 'osdi' / name}" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(folder, name, text, timeout=900):
    """Run one deck in batch mode and return its 'result NAME VALUE' lines as a dict."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    started = clock.time()
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {timeout} s") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    print(f"# {name}: {clock.time() - started:.1f} s")
    if done.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {done.returncode}, see {name}.log")
    for line in log.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "timestep too small" in lowered or "no convergence" in lowered:
            raise BenchError(f"{name}: {line.strip()}")
    results = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "result":
            try:
                value = float(words[2])
            except ValueError:
                raise BenchError(f"{name}: result {words[1]} is '{words[2]}'") from None
            if not math.isfinite(value):
                raise BenchError(f"{name}: result {words[1]} is not finite")
            results[words[1]] = value
    return results


def need(results, names, deck):
    missing = [name for name in names if name not in results]
    if missing:
        raise BenchError(f"{deck}: no value for {', '.join(missing)}")
    return [results[name] for name in names]


def head(title, header, netlist, extra=()):
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in extra]
    return "\n".join(lines) + "\n"


def mismatch_header(header_text, seed):
    """The corner's header with the kit's mismatch libraries in place of the plain ones, and a seed."""
    changed, seeds = re.subn(r"^(\.option\s+seed=)\d+", rf"\g<1>{seed}", header_text, flags=re.M)
    if seeds != 1:
        raise BenchError("the corner's header sets no seed")
    changed = re.sub(r"^(\.lib\s+\S+cornerMOS(?:lv|hv)\.lib\s+mos_\w+?)$", r"\1_mismatch", changed, flags=re.M)
    changed = re.sub(r"^(\.lib\s+\S+cornerRES\.lib\s+res_\w+?)$", r"\1_mismatch", changed, flags=re.M)
    if changed.count("_mismatch") < 2:
        raise BenchError("the corner's header names no MOS or resistor library to switch to mismatch")
    return changed


# Decks

def unit_deck(head_text, shapes):
    lines = [head_text]
    for index, (width, length) in enumerate(shapes):
        lines.append(f"vunit{index} unit{index} 0 dc 0 ac 1")
        lines.append(f"xunit{index} unit{index} 0 cap_cmim w={width:.4g} l={length:.4g}")
    lines.append(".control")
    lines.append("ac lin 1 1meg 1meg")
    for index in range(len(shapes)):
        lines.append(f"let cunit{index} = -imag(i(vunit{index}))/(2*pi*1e6)")
        lines.append(f"echo result cunit{index} $&cunit{index}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


PREAMP_DECK = """
vsupply vdd 0 {rail}

* Bias from the monitor's own bias block
xbias vdd 0 nbias bias_ok bor_bias
xwirebias nbias 0 cparasitic c=5f
xokload bias_ok 0 cparasitic c=3f

* Offset storage until 400 ns
vph1e ph1esource 0 pwl(0 {rail} 400n {rail} 401n 0)
rph1e ph1esource ph1e 1k
vph1eb ph1ebsource 0 pwl(0 0 400n 0 401n {rail})
rph1eb ph1ebsource ph1eb 1k

* Top plates
* The bottom plates move the input to -vstep and then to +vstep around the stored point.
ctopp inp bottomp {ct}
ctopn inn bottomn {ct}
vdrivep drivep 0 pwl(0 0 600n 0 601n {minus_half} 1000n {minus_half} 1001n {plus_half})
rdrivep drivep bottomp 1k
vdriven driven 0 pwl(0 0 600n 0 601n {plus_half} 1000n {plus_half} 1001n {minus_half})
rdriven driven bottomn 1k

xdut vdd 0 nbias inp inn outp outn ph1e ph1eb bor_preamp
xlatch vdd 0 outn outp strobe dec bor_latch
vstrobe strobe 0 0
xdecload dec 0 cparasitic c=50f

.control
tran 1n 1.4u
let input = v(inp)-v(inn)
let output = v(outp)-v(outn)
let common = (v(outp)+v(outn))/2
meas tran in_low avg input from=0.9u to=1.0u
meas tran in_high avg input from=1.3u to=1.4u
meas tran out_low avg output from=0.9u to=1.0u
meas tran out_high avg output from=1.3u to=1.4u
meas tran out_cm avg common from=0.9u to=1.4u
meas tran nbias avg v(nbias) from=0.9u to=1.4u
let gain = (out_high-out_low)/(in_high-in_low)
echo result gain $&gain
echo result out_cm $&out_cm
echo result nbias $&nbias
.endc
.end
"""


NOISE_DECK = """
* Rail at the trip point, reference straight from its source
vsupply vdd 0 dc {rail} ac 0
vrefsource vref 0 {vref}

* Phases as in PH1, offset storage
vph1 ph1 0 {rail}
vph1b ph1b 0 0
vph2 ph2 0 0
vph2b ph2b 0 {rail}
vph1e ph1e 0 {rail}
vph1eb ph1eb 0 0
vstrobe strobe 0 0

xbias vdd 0 nbias bias_ok bor_bias
xwirebias nbias 0 cparasitic c=5f
xokload bias_ok 0 cparasitic c=3f
xdivider vdd 0 vref ph1 ph1b ph2 ph2b xp xn bor_divider
xpreamp vdd 0 nbias xp xn outp outn ph1e ph1eb bor_preamp
xlatch vdd 0 outn outp strobe dec bor_latch
xdecload dec 0 cparasitic c=50f

* Gate bias for the PH2 operating point
* Each top plate floats in PH2, so a 1e15 ohm path to its own drain stands for its stored charge.
rholdp xp outn 1e15 noisy=0
rholdn xn outp 1e15 noisy=0

.control
* Reference current with the VREF switches of CbP off
op
let leak_ph1 = -i(vrefsource)
echo result leak_ph1 $&leak_ph1

* Noise held on the top plates when PH1E opens
noise v(xp,xn) vsupply dec 20 1k 100g
setplot noise2
let sampled = onoise_total
echo result sampled $&sampled
setplot const

* Compare phase
alter vph1 dc=0
alter vph1b dc={rail}
alter vph2 dc={rail}
alter vph2b dc=0
alter vph1e dc=0
alter vph1eb dc={rail}
op
let leak_ph2 = -i(vrefsource)
echo result leak_ph2 $&leak_ph2

* Noise at the latch inputs during the decision
noise v(outn,outp) vsupply dec 20 1k 100g
setplot noise4
let decision = onoise_total
echo result decision $&decision

* Rail gain with the gates' own capacitance, as a check on G from the netlist
alter @vsupply[acmag]=1
ac lin 1 10k 10k
let rail_gain_ac = 2*mag(v(xn,xp))/mag(v(vdd))
echo result rail_gain_ac $&rail_gain_ac
.endc
.end
"""


SYSTEMATIC_DECK = """
* Rail held at the trip point, reference straight from its source
vsupply supply 0 dc {rail}
rsupply supply vdd 1
cdecap vdd 0 10n
vrefsource vref 0 {vref}

vclockshape clockshape 0 pulse(1 0 500n 1n 1n 499n 1u)
bclock clocksource 0 v=v(clockshape)*v(vdd)
rclock clocksource clk 1k

xcore vdd 0 vref clk dec bias_ok ph1 clk_ok bor_core
xdecload dec 0 cparasitic c=50f

.control
save vdd xcore.outp xcore.outn xcore.strobe ph1 xcore.ph1e
tran 2n {stop}
meas tran strobe2 when v(xcore.strobe)=0.5*{rail} rise=2
meas tran strobe3 when v(xcore.strobe)=0.5*{rail} rise=3
meas tran ph1rise when v(ph1)=0.5*{rail} rise=2
meas tran sample2 when v(xcore.ph1e)=0.5*{rail} fall=2
let before2 = strobe2 - 1n
let before3 = strobe3 - 1n
let output = v(xcore.outn)-v(xcore.outp)
meas tran residual2 find output at=$&before2
meas tran residual3 find output at=$&before3
let resolve = ph1rise - strobe2
let sampling = strobe2 - sample2
echo result residual2 $&residual2
echo result residual3 $&residual3
echo result resolve $&resolve
echo result sampling $&sampling
.endc
.end
"""


def preamp_mc_deck(head_text, rail, ct, nbias, common, count):
    """Copies of the preamplifier through offset storage and the opening of its switches.

    NBIAS is held at the level that the bias block gives at the corner. With the bias block in
    the deck, its operating point needed source stepping, which cost more than the transient.
    """
    lines = [head_text, f"vsupply vdd 0 {rail}", f"vbias nbias 0 {nbias}",
             f"vph1e ph1esource 0 pwl(0 {rail} 400n {rail} 401n 0)", "rph1e ph1esource ph1e 1k",
             f"vph1eb ph1ebsource 0 pwl(0 0 400n 0 401n {rail})", "rph1eb ph1ebsource ph1eb 1k", ""]
    nodes = []
    for index in range(count):
        lines += [f"xpre{index} vdd 0 nbias inp{index} inn{index} outp{index} outn{index} ph1e ph1eb bor_preamp",
                  f"ctopp{index} inp{index} 0 {ct:.6e}", f"ctopn{index} inn{index} 0 {ct:.6e}",
                  f"xlatchp{index} outp{index} 0 cparasitic c=4f", f"xlatchn{index} outn{index} 0 cparasitic c=4f"]
        nodes += [f"inp{index}", f"inn{index}", f"outp{index}", f"outn{index}"]
    lines.append(".nodeset " + " ".join(f"v({node})={common:.4f}" for node in nodes))
    saved = " ".join(node for node in nodes if node.startswith("in"))
    lines += [".control", f"save {saved}", "tran 5n 600n"]
    for index in range(count):
        lines += [f"let input = v(inp{index})-v(inn{index})",
                  f"meas tran stored{index} find input at=395n",
                  f"meas tran opened{index} find input at=590n",
                  f"echo result stored{index} $&stored{index}",
                  f"echo result opened{index} $&opened{index}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def latch_mc_deck(head_text, rail, common, count, steps, span):
    """Every latch bisects its own offset, one strobe a step, by moving its own input source."""
    period = 200e-9
    lines = [head_text, f"vsupply vdd 0 {rail}", f"vcommon common 0 {common}",
             f"vstrobe strobe 0 pulse(0 {rail} 50n 0.5n 0.5n 99n {period:.3e})", ""]
    for index in range(count):
        lines += [f"vd{index} inp{index} common dc 0",
                  f"rinp{index} inp{index} gatep{index} 1k", f"rinn{index} common gaten{index} 1k",
                  f"xlatch{index} vdd 0 gatep{index} gaten{index} strobe dec{index} bor_latch",
                  f"xdecload{index} dec{index} 0 cparasitic c=5f"]
    saved = " ".join(["vdd"] + [f"dec{index}" for index in range(count)])
    lines += [".control", f"save {saved}", "stop when time > 140n", f"tran 1n {period * (steps + 1):.3e}",
              f"let low = vector({count})*0 - {span}", f"let high = vector({count})*0 + {span}",
              f"let level = vector({count})*0", "let step = 1"]
    lines += [f"while step <= {steps}", "  let index = 0", f"  while index < {count}",
              "    set node = dec$&index", "    set source = vd$&index",
              "    let last = length(time) - 1", "    let good = v($node)[last] gt 0.5*v(vdd)[last]",
              "    if good", "      let high[index] = level[index]", "    else",
              "      let low[index] = level[index]", "    end",
              "    let level[index] = 0.5*(low[index] + high[index])",
              "    alter $source dc = level[$&index]", "    let index = index + 1", "  end",
              "  let step = step + 1", f"  let tnext = (step - 1)*{period:.3e} + 140n",
              "  delete all", f"  if step <= {steps}", "    stop when time > $&tnext", "  end", "  resume", "end"]
    for index in range(count):
        lines += [f"let offset{index} = level[{index}]", f"echo result offset{index} $&offset{index}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def trip_deck(head_text, low, high, decisions):
    """The whole core on a held rail, bisected one level a clock as in the trip bench."""
    stop = (decisions + 0.5) * 1e-6
    return head_text + f"""
vsupply supply 0 dc {0.5 * (low + high)}
.include {STIMULUS}

xcore vdd 0 vref clk dec bias_ok ph1 clk_ok bor_core
xdecload dec 0 cparasitic c=50f

.control
set wr_singlescale
set wr_vecnames
save vdd dec bias_ok ph1 xcore.ph1e xcore.strobe
let decisions = {decisions}
let low = {low}
let high = {high}
let level = {0.5 * (low + high)}
let k = 1
stop when time > 1.2e-6
tran 5n {stop:.3e}
while k <= decisions
  let last = length(time) - 1
  let good = v(dec)[last] gt 0.5*v(vdd)[last]
  if good
    let high = level
  else
    let low = level
  end
  let level = 0.5*(low + high)
  alter vsupply dc = $&level
  let k = k + 1
  if k <= decisions
    let tnext = (k + 0.2)*1e-6
    delete all
    stop when time > $&tnext
    resume
  end
end
let vdd = v(vdd)
let dec = v(dec)
let ph1 = v(ph1)
let ph1e = v(xcore.ph1e)
let strobe = v(xcore.strobe)
let bias_ok = v(bias_ok)
wrdata trip.dat vdd dec ph1 ph1e strobe bias_ok
echo result finished 1
.endc
.end
"""


# Parameters from the block simulations

def corner_parameters(folder, header, netlist, vref, temperature):
    """Run the block simulations of one corner and return the model's parameters."""
    header_text = read_file(header)
    netlist_text = read_file(netlist)
    plain = head("Baftrip model block", header, netlist)

    shapes = unit_geometries(netlist_text)
    units = run_deck(folder, "units", unit_deck(plain, shapes))
    unit_capacitance = {shape: need(units, [f"cunit{index}"], "units")[0] for index, shape in enumerate(shapes)}
    divider = read_divider(netlist_text, unit_capacitance, input_wiring(netlist_text))

    preamp = run_deck(folder, "preamp", plain + PREAMP_DECK.format(
        rail=RAIL_AT_TRIP, ct=f"{divider.ct:.6e}", minus_half=-1e-3, plus_half=1e-3))
    gain, out_cm, nbias = need(preamp, ["gain", "out_cm", "nbias"], "preamp")

    noise = run_deck(folder, "noise", plain + NOISE_DECK.format(rail=RAIL_AT_TRIP, vref=vref))
    leak_ph1, leak_ph2, sampled, decision, rail_gain_ac = need(
        noise, ["leak_ph1", "leak_ph2", "sampled", "decision", "rail_gain_ac"], "noise")

    # Gate capacitance of the preamplifier
    # The netlist holds the pair's wiring but not its gates, whose capacitance with the Miller
    # part across the pair's gain lowers G by 10 to 18%. CT takes it from the AC run.
    gate_load = 2 * divider.ca / rail_gain_ac - divider.ct
    if gate_load < -0.02 * divider.ct:
        raise BenchError(f"the AC rail gain {rail_gain_ac:.4f} is above 2 Ca/CT of the netlist")
    ct = divider.ct + gate_load

    systematic = run_deck(folder, "systematic", head("Baftrip model block", header, netlist, [CORE])
                          + SYSTEMATIC_DECK.format(rail=RAIL_AT_TRIP, vref=vref, stop="3.05u"))
    residual2, residual3, resolve, sampling = need(
        systematic, ["residual2", "residual3", "resolve", "sampling"], "systematic")

    def varied(seed):
        path = folder / f"mismatch{seed}.spice"
        path.write_text(mismatch_header(header_text, seed))
        return head("Baftrip model mismatch block", path, netlist)

    preamp_mc = run_deck(folder, "preamp_mc", preamp_mc_deck(varied(PREAMP_MISMATCH_SEED), RAIL_AT_TRIP,
                                                             divider.ct, nbias, out_cm, PREAMP_SAMPLES))
    stored = np.array(need(preamp_mc, [f"stored{index}" for index in range(PREAMP_SAMPLES)], "preamp_mc"))
    opened = np.array(need(preamp_mc, [f"opened{index}" for index in range(PREAMP_SAMPLES)], "preamp_mc"))

    # Latches in small groups
    # Every latch of a deck resolves at its own instant near its balance point, so the time step
    # of one large deck follows all of them and its cost grows faster than the count.
    latch_offsets = []
    for seed in LATCH_MISMATCH_SEEDS:
        name = f"latch_mc{seed}"
        results = run_deck(folder, name, latch_mc_deck(varied(seed), RAIL_AT_TRIP, out_cm, LATCH_GROUP,
                                                       LATCH_STEPS, LATCH_SPAN))
        latch_offsets += need(results, [f"offset{index}" for index in range(LATCH_GROUP)], name)
    latch_offsets = np.array(latch_offsets)
    if np.any(np.abs(latch_offsets) > LATCH_SPAN * (1 - 0.5 ** LATCH_STEPS)):
        raise BenchError("a latch offset reached the edge of its bisection")

    preamp_offsets = stored * (gain + 1) / gain
    injection_charge = (opened - stored) * ct
    unit_sigma = model.kit_unit_mismatch(kit_capacitor_library(), divider.unit_geometry)

    return model.Parameters(
        vref=vref, vref_source_ohms=VREF_SOURCE_OHMS, leakage_current=0.5 * (leak_ph1 + leak_ph2),
        ca=divider.ca, cb=divider.cb, ct=ct, ca_units=divider.ca_units, cb_units=divider.cb_units,
        ca_unit_part=divider.ca_unit_part, cb_unit_part=divider.cb_unit_part, unit_sigma=unit_sigma,
        gain=gain, preamp_offset_sigma=float(np.std(preamp_offsets, ddof=1)),
        latch_offset_sigma=float(np.std(latch_offsets, ddof=1)),
        injection_charge_sigma=float(np.std(injection_charge, ddof=1)),
        systematic=model.systematic_shift(0.5 * (residual2 + residual3), gain, 2 * divider.ca / ct,
                                          RAIL_AT_TRIP, vref, divider.cb / divider.ca),
        temperature=temperature + 273.15, sampled_noise=sampled, decision_noise=decision,
        resolve_time=resolve, sampling_lead=sampling,
    ), {"residual_change": residual3 - residual2, "preamp_offset_mean": float(np.mean(preamp_offsets)),
        "latch_offset_mean": float(np.mean(latch_offsets)),
        "injection_mean_v": float(np.mean(opened - stored)), "out_cm": out_cm, "nbias": nbias,
        "leak_ph1": leak_ph1, "leak_ph2": leak_ph2, "ct_netlist": divider.ct, "gate_load": gate_load}


def kit_capacitor_library():
    return KIT / "models" / "capacitors_mod_mismatch.lib"


def transistor_trip(folder, header, netlist):
    text = trip_deck(head("Baftrip model comparison trip", header, netlist, [CORE]), TRIP_LOW, TRIP_HIGH,
                     TRIP_DECISIONS)
    run_deck(folder, "trip", text)
    waves = measure.read_waves(folder / "trip.dat", measure.DECISION_SIGNALS)
    trip, why = measure.bisection_trip(measure.decisions(waves), resolution=0.3e-3)
    if trip is None:
        raise BenchError(f"trip: no trip point, because {why}")
    return trip


def main():
    try:
        corner = os.environ["SIGNOFF_CORNER"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vref = float(os.environ["SIGNOFF_VREF"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"error: the bench needs the SIGNOFF_ variables of a corner ({error})", file=sys.stderr)
        return 2

    write_spiceinit(folder)
    try:
        parameters, checks = corner_parameters(folder, header, netlist, vref, temperature)
        model.check_parameters(parameters)
        results = model.corner_figures(parameters)
    except (BenchError, NetlistError, model.ParameterError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    model.save_parameters(parameters, folder / "model_parameters.json")
    print(f"# parameters at {corner}, also in model_parameters.json")
    for name, value in parameters.as_dict().items():
        print(f"#   {name} {value:.6g}")
    print("# checks of the block simulations")
    for name, value in checks.items():
        print(f"#   {name} {value:.6g}")
    print("# model figures")
    for name, value in results.items():
        print(f"#   {name} {value:.6g}")
    release = results["release_min_v"]
    if not math.isfinite(release) or not math.isfinite(results["assert_min_v"]):
        print("error: a die never released or never asserted BOR on its 1 ms ramps", file=sys.stderr)
        return 2

    # Transistor comparison
    # The agreement row judges typical alone, but signoff takes the bench's figure from every
    # corner that it runs, so the comparison is made and printed at each of them.
    try:
        trip = transistor_trip(folder, header, netlist)
    except (BenchError, measure.WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    for name in ("trip_nominal_v", "trip_mean_v", "trip_sigma_mv", "trip_low_3sigma_v", "trip_high_3sigma_v",
                 "release_mean_v", "assert_min_v", "assert_mean_v", "assert_max_v", "noise_sigma_mv",
                 "rail_gain"):
        print(f"{name} = {results[name]:.6g}")
    print(f"yield_pct = {100 * results['yield']:.4f}")
    print(f"release_v = {release:.6f}")
    print(f"transistor_trip_v = {trip:.6f}")
    print(f"trip_error_mv = {(results['trip_nominal_v'] - trip) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
