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
from baftrip.netlist_caps import (NetlistError, input_wiring, parse_elements, read_divider, read_file, subcircuit_lines,
                                  unit_geometries)

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench"
CORE = ROOT / "netlist" / "bor_core.sp"
INPUTS = "model.inputs"
RAIL_AT_TRIP = 1.080
VREF_SOURCE_OHMS = 10e3
PREAMP_STEP = 2e-3
PREAMP_SAMPLES = 100
PREAMP_MISMATCH_SEED = 11
LATCH_GROUP = 4
LATCH_MISMATCH_SEEDS = range(21, 31)
LATCH_STEPS = 8
LATCH_NOMINAL_STEPS = 10
LATCH_SPAN = 0.04
LATCH_DROP = 0.3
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


def inputs_text(header, netlist, params, extra=()):
    """The include file that every model deck reads first: the corner, the cells and its .params."""
    lines = ["* Inputs of one model deck", f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in extra]
    for name, value in params.items():
        number = float(value)
        if not math.isfinite(number):
            raise BenchError(f"deck input {name} is not finite ({value})")
        lines.append(f".param {name}={number:.10g}")
    return "\n".join(lines) + "\n"


def parse_results(log, name):
    """The 'result NAME VALUE' lines of a deck's log, refusing any error that ngspice printed."""
    for line in log.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith("error") or "timestep too small" in lowered or "no convergence" in lowered:
            raise BenchError(f"{name}: {line.strip()}")
    results = {}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != "result":
            continue
        if len(words) != 3:
            raise BenchError(f"{name}: result line '{line.strip()}' is not 'result NAME VALUE'")
        try:
            value = float(words[2])
        except ValueError:
            raise BenchError(f"{name}: result {words[1]} is '{words[2]}'") from None
        if not math.isfinite(value):
            raise BenchError(f"{name}: result {words[1]} is not finite")
        if words[1] in results:
            raise BenchError(f"{name}: result {words[1]} is printed twice")
        results[words[1]] = value
    return results


def run_deck(folder, name, deck, inputs, timeout=900):
    """Run bench/DECK in its own folder with its inputs, and return its results."""
    place = folder / name
    place.mkdir(parents=True, exist_ok=True)
    write_spiceinit(place)
    (place / INPUTS).write_text(inputs)
    started = clock.time()
    try:
        done = subprocess.run(["ngspice", "-b", str(BENCH / deck)], cwd=place, capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {timeout} s") from None
    log = done.stdout + done.stderr
    (place / "ngspice.log").write_text(log)
    print(f"# {name}: {clock.time() - started:.1f} s")
    if done.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {done.returncode}, see {name}/ngspice.log")
    return parse_results(log, name)


def need(results, names, deck):
    missing = [name for name in names if name not in results]
    if missing:
        raise BenchError(f"{deck}: no value for {', '.join(missing)}")
    return [results[name] for name in names]


def series(results, stem, count, deck):
    return np.array(need(results, [f"{stem}{index}" for index in range(count)], deck))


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


# Arithmetic of the block results

def gate_load(ca, ct_netlist, rail_gain_ac):
    """Top-plate capacitance that the netlist lacks, from the rail gain 2 Ca/CT of an AC run."""
    if not rail_gain_ac > 0:
        raise BenchError(f"the AC rail gain {rail_gain_ac} is not positive")
    load = 2 * ca / rail_gain_ac - ct_netlist
    if load < -0.02 * ct_netlist:
        raise BenchError(f"the AC rail gain {rail_gain_ac:.4f} is above 2 Ca/CT of the netlist")
    return load


def preamp_offset(stored, gain):
    """Input offset of the preamplifier from the differential voltage that offset storage leaves.

    In PH1 each gate sits on its own drain, so an offset that raises OUTP stores XP - XN =
    -Vos A/(A+1). The sign is chosen so that a positive offset raises the trip point.
    """
    return -np.asarray(stored) * (gain + 1) / gain


def injection_charge(stored, opened, ct):
    """Charge mismatch of the feedback switches, from the step of XP - XN as PH1E opens."""
    return (np.asarray(opened) - np.asarray(stored)) * ct


def clock_timing(results):
    """td from the strobe to the counting PH1 edge, and how long before the strobe the rail is sampled."""
    resolve, sampling = need(results, ["resolve", "sampling"], "clock")
    if not 0 < resolve < model.CLOCK_PERIOD or not 0 < sampling < model.CLOCK_PERIOD:
        raise BenchError(f"clock: td {resolve:g} s or sampling advance {sampling:g} s is outside one clock")
    return resolve, sampling


def trip_error_mv(model_trip, transistor_trip):
    """Model minus transistors, in mV."""
    return (model_trip - transistor_trip) * 1e3


def parameters_from_runs(runs, divider, vref, temperature, unit_sigma):
    """The model's parameters from the results of every block deck of one corner.

    runs maps 'preamp', 'noise', 'preamp_mc', 'latch', 'clock' to one deck's results and
    'latch_mc' to a list of the results of each latch group.
    """
    gain, out_cm, nbias, stored_nominal, opened_nominal = need(
        runs["preamp"], ["gain", "out_cm", "nbias", "stored", "opened"], "preamp")
    leak_ph1, leak_ph2, sampled, preamp_noise, rail_gain_ac, preamp_gain_ac = need(
        runs["noise"], ["leak_ph1", "leak_ph2", "sampled", "preamp_noise", "rail_gain_ac", "preamp_gain_ac"],
        "noise")
    latch_nominal, integration, latch_noise = need(runs["latch"], ["offset", "integration", "latch_noise"], "latch")
    resolve, sampling = clock_timing(runs["clock"])
    if not gain > 1:
        raise BenchError(f"preamp: gain {gain:g} is not above 1")

    # Gate capacitance of the preamplifier
    # The netlist holds the pair's wiring but not its gates, whose capacitance with the Miller
    # part across the pair's gain lowers G by 10 to 18%. CT takes it from the AC run.
    load = gate_load(divider.ca, divider.ct, rail_gain_ac)
    ct = divider.ct + load

    stored = series(runs["preamp_mc"], "stored", PREAMP_SAMPLES, "preamp_mc")
    opened = series(runs["preamp_mc"], "opened", PREAMP_SAMPLES, "preamp_mc")
    latch_offsets = np.concatenate([series(results, "offset", LATCH_GROUP, f"latch_mc group {index}")
                                    for index, results in enumerate(runs["latch_mc"])])
    if latch_offsets.size < 2:
        raise BenchError("latch_mc: fewer than two latch offsets")
    edge = LATCH_SPAN * (1 - 0.5 ** LATCH_STEPS)
    if np.any(np.abs(latch_offsets) > edge) or abs(latch_nominal) > edge:
        raise BenchError("a latch offset reached the edge of its bisection")

    preamp_offsets = preamp_offset(stored, gain)
    charges = injection_charge(stored, opened, ct)
    parameters = model.Parameters(
        vref=vref, vref_source_ohms=VREF_SOURCE_OHMS, leakage_current=0.5 * (leak_ph1 + leak_ph2),
        ca=divider.ca, cb=divider.cb, ct=ct, ca_units=divider.ca_units, cb_units=divider.cb_units,
        ca_unit_part=divider.ca_unit_part, cb_unit_part=divider.cb_unit_part, unit_sigma=unit_sigma,
        gain=gain,
        preamp_offset_mean=float(preamp_offset(stored_nominal, gain)),
        preamp_offset_sigma=float(np.std(preamp_offsets, ddof=1)),
        latch_offset_mean=latch_nominal,
        latch_offset_sigma=float(np.std(latch_offsets, ddof=1)),
        injection_charge_mean=float(injection_charge(stored_nominal, opened_nominal, ct)),
        injection_charge_sigma=float(np.std(charges, ddof=1)),
        temperature=temperature + 273.15, sampled_noise=sampled, preamp_noise=preamp_noise,
        latch_noise=latch_noise, resolve_time=resolve, sampling_lead=sampling,
    )
    checks = {
        "preamp_offset_sample_mean": float(np.mean(preamp_offsets)),
        "latch_offset_sample_mean": float(np.mean(latch_offsets)),
        "injection_charge_sample_mean": float(np.mean(charges)),
        "latch_integration_s": integration,
        "preamp_gain_ac": preamp_gain_ac, "out_cm": out_cm, "nbias": nbias, "leak_ph1": leak_ph1, "leak_ph2": leak_ph2,
        "ct_netlist": divider.ct, "gate_load": load,
        "clock_coupling_p": divider.sides["p"]["clock"], "clock_coupling_n": divider.sides["n"]["clock"],
    }
    return parameters, checks


def trip_terms(parameters):
    """The nominal die's trip point, term by term, in volts at the rail."""
    p = parameters
    gain = model.rail_gain(p.ca, p.ct)
    return {
        "ratio": p.vref * p.cb / p.ca,
        "leakage": model.vref_leakage(p.leakage_current, p.vref_source_ohms) * p.cb / p.ca,
        "preamp": model.preamp_residue(p.preamp_offset_mean, p.gain) / gain,
        "latch": model.latch_referred(p.latch_offset_mean, p.gain) / gain,
        "injection": model.charge_injection(p.injection_charge_mean, p.ct) / gain,
    }


# Block simulations of one corner

def drawn_core(netlist_text):
    """Whether the netlist holds the core's flat extraction, whose top plates carry all their wiring."""
    try:
        _, lines = subcircuit_lines(netlist_text, "bor_core")
    except NetlistError:
        return False
    return any(element.model == "cap_cmim" for element in parse_elements(lines))


def corner_parameters(folder, header, netlist, vref, temperature):
    """Run the block simulations of one corner and return the model's parameters."""
    header_text = read_file(header)
    netlist_text = read_file(netlist)

    def inputs(params, deck_header=header, extra=()):
        return inputs_text(deck_header, netlist, params, extra)

    cell = "bor_core" if drawn_core(netlist_text) else "bor_divider"
    shapes = unit_geometries(netlist_text, cell)
    unit_capacitance = {}
    for index, (width, length) in enumerate(shapes):
        name = f"unit{index}"
        results = run_deck(folder, name, "model_unit.sp", inputs({"unit_w": width, "unit_l": length}))
        unit_capacitance[(width, length)] = need(results, ["cunit"], name)[0]
    wiring = None if cell == "bor_core" else input_wiring(netlist_text)
    divider = read_divider(netlist_text, unit_capacitance, wiring, name=cell)

    runs = {}
    runs["preamp"] = run_deck(folder, "preamp", "model_preamp.sp",
                              inputs({"rail": RAIL_AT_TRIP, "ct": divider.ct, "input_step": PREAMP_STEP}))
    out_cm, nbias = need(runs["preamp"], ["out_cm", "nbias"], "preamp")
    runs["noise"] = run_deck(folder, "noise", "model_noise.sp", inputs(
        {"rail": RAIL_AT_TRIP, "vref": vref}, extra=[core_probe(folder, netlist_text)]))
    runs["clock"] = run_deck(folder, "clock", "model_clock.sp", inputs({"rail": RAIL_AT_TRIP, "common": out_cm}))
    runs["latch"] = run_deck(folder, "latch", "model_latch.sp", inputs(
        {"rail": RAIL_AT_TRIP, "common": out_cm, "steps": LATCH_NOMINAL_STEPS, "span": LATCH_SPAN,
         "drop": LATCH_DROP}))

    def varied(seed):
        path = folder / f"mismatch{seed}.spice"
        path.write_text(mismatch_header(header_text, seed))
        return path

    runs["preamp_mc"] = run_deck(folder, "preamp_mc", "model_preamp_mc.sp", inputs(
        {"rail": RAIL_AT_TRIP, "ct": divider.ct, "nbias": nbias}, varied(PREAMP_MISMATCH_SEED)))

    # Latches in small groups
    # Every latch of a deck resolves at its own instant near its balance point, so the time step
    # of one large deck follows all of them and its cost grows faster than the count.
    runs["latch_mc"] = [run_deck(folder, f"latch_mc{seed}", "model_latch_mc.sp", inputs(
        {"rail": RAIL_AT_TRIP, "common": out_cm, "steps": LATCH_STEPS, "span": LATCH_SPAN}, varied(seed)))
        for seed in LATCH_MISMATCH_SEEDS]

    unit_sigma = model.kit_unit_mismatch(kit_capacitor_library(), divider.unit_geometry)
    return parameters_from_runs(runs, divider, vref, temperature, unit_sigma)


def core_probe(folder, netlist_text):
    """The core as bor_core_probe, with the top plates and the preamplifier outputs as ports."""
    # core_probe reads this module's deck helpers, so it is imported here and not at the top.
    # The noise deck reaches the same nets as the noise row's, so it takes that bench's ports.
    from baftrip.core_probe import BENCHES, ProbeError, probe_netlist
    _, exposed, splits, _ = BENCHES["noise"]
    path = folder / "bor_core_probe.spice"
    try:
        path.write_text(probe_netlist(netlist_text, exposed, splits))
    except ProbeError as error:
        raise BenchError(f"noise: {error}") from None
    return path


def kit_capacitor_library():
    return KIT / "models" / "capacitors_mod_mismatch.lib"


def transistor_trip(folder, header, netlist):
    core = [] if drawn_core(read_file(netlist)) else [CORE]
    run_deck(folder, "trip", "model_trip.sp", inputs_text(
        header, netlist, {"low": TRIP_LOW, "high": TRIP_HIGH, "decisions": TRIP_DECISIONS}, core))
    waves = measure.read_waves(folder / "trip" / "trip.dat", measure.DECISION_SIGNALS)
    trip, why = measure.bisection_trip(measure.decisions(waves), resolution=0.3e-3)
    if trip is None:
        raise BenchError(f"trip: no trip point, because {why}")
    return trip


PRINTED = ("trip_nominal_v", "trip_mean_v", "trip_sigma_mv", "trip_low_3sigma_v", "trip_high_3sigma_v",
           "release_mean_v", "assert_min_v", "assert_mean_v", "assert_max_v", "noise_sigma_mv",
           "noise_storage_mv", "noise_preamp_mv", "noise_latch_mv", "rail_gain", "ppm_outside",
           "ppm_outside_bound")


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
    print("# nominal trip point by term, mV from the ratio's")
    terms = trip_terms(parameters)
    for name, value in terms.items():
        print(f"#   {name} {value:.6f} V" if name == "ratio" else f"#   {name} {value * 1e3:+.4f} mV")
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

    for name in PRINTED:
        print(f"{name} = {results[name]:.6g}")
    print(f"yield_pct = {100 * results['yield']:.4f}")
    print(f"yield_low95_pct = {100 * results['yield_low95']:.4f}")
    print(f"release_v = {release:.6f}")
    print(f"transistor_trip_v = {trip:.6f}")
    print(f"trip_error_mv = {trip_error_mv(results['trip_nominal_v'], trip):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
