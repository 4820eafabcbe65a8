"""Behavioural model of the Baftrip comparator and counter, clock by clock."""

import json
import math
import re
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np
from scipy import stats

BOLTZMANN = 1.380649e-23
CLOCK_PERIOD = 1e-6

YIELD_SEED = 1080
TRACE_SEED = 27
DIES = 10_000

RAIL_LOW = 0.90
RAIL_HIGH = 1.20
RAMP_TIME = 1e-3
SETTLE_CLOCKS = 20
TRIP_WINDOW = (1.060, 1.100)
CONFIDENCE = 0.95

LOWS_TO_ASSERT = 2
HIGHS_TO_RELEASE = 8


class ParameterError(ValueError):
    """A model parameter is missing, not a number or not physical."""


@dataclass(frozen=True)
class Parameters:
    vref: float
    vref_source_ohms: float
    leakage_current: float
    ca: float
    cb: float
    ct: float
    ca_units: int
    cb_units: int
    ca_unit_part: float
    cb_unit_part: float
    unit_sigma: float
    gain: float
    preamp_offset_mean: float
    preamp_offset_sigma: float
    latch_offset_mean: float
    latch_offset_sigma: float
    injection_charge_mean: float
    injection_charge_sigma: float
    temperature: float
    sampled_noise: float
    preamp_noise: float
    latch_noise: float
    resolve_time: float
    sampling_lead: float

    def as_dict(self):
        return asdict(self)


POSITIVE = {"vref", "ca", "cb", "ct", "ca_units", "cb_units", "ca_unit_part", "cb_unit_part", "gain",
            "temperature", "resolve_time", "sampling_lead"}
NOT_NEGATIVE = {"vref_source_ohms", "unit_sigma", "preamp_offset_sigma", "latch_offset_sigma",
                "injection_charge_sigma", "sampled_noise", "preamp_noise", "latch_noise"}


def check_parameters(parameters):
    """Raise ParameterError naming every parameter that is missing, not finite or not physical."""
    problems = []
    for field in fields(Parameters):
        value = getattr(parameters, field.name, None)
        if value is None:
            problems.append(f"{field.name} is missing")
            continue
        try:
            number = float(value)
        except (TypeError, ValueError):
            problems.append(f"{field.name} is not a number ({value!r})")
            continue
        if not math.isfinite(number):
            problems.append(f"{field.name} is not finite ({value})")
        elif field.name in POSITIVE and number <= 0:
            problems.append(f"{field.name} must be positive ({value})")
        elif field.name in NOT_NEGATIVE and number < 0:
            problems.append(f"{field.name} must not be negative ({value})")
    if not problems:
        if parameters.ca_unit_part > 1.05 * parameters.ca or parameters.cb_unit_part > 1.05 * parameters.cb:
            problems.append("a bank's unit capacitance exceeds the bank")
        if 2 * parameters.ca >= parameters.ct:
            problems.append(f"2 Ca ({2 * parameters.ca:g}) is not below CT ({parameters.ct:g})")
        if parameters.sampling_lead >= CLOCK_PERIOD:
            problems.append(f"sampling_lead {parameters.sampling_lead:g} is a clock or more")
    if problems:
        raise ParameterError("; ".join(problems))
    return parameters


def parameters_from_dict(values):
    """Parameters from a plain mapping, as read from a file, checked."""
    missing = [field.name for field in fields(Parameters) if field.name not in values]
    if missing:
        raise ParameterError("missing " + ", ".join(missing))
    unknown = sorted(set(values) - {field.name for field in fields(Parameters)})
    if unknown:
        raise ParameterError("unknown " + ", ".join(unknown))
    converted = {}
    for field in fields(Parameters):
        try:
            converted[field.name] = float(values[field.name])
        except (TypeError, ValueError):
            raise ParameterError(f"{field.name} is not a number ({values[field.name]!r})") from None
    return check_parameters(Parameters(**converted))


def load_parameters(path):
    """Parameters from a JSON file that the model bench wrote."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path} is missing")
    try:
        values = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not JSON ({error})") from None
    if not isinstance(values, dict):
        raise ParameterError(f"{path} holds no table of parameters")
    return parameters_from_dict(values)


def save_parameters(parameters, path):
    Path(path).write_text(json.dumps(parameters.as_dict(), indent=1) + "\n")


# Divider

def divider_step(ca, cb, ct, vref, vdd1, vdd2):
    """V(XP) - V(XN) in PH2, with VDD1 the rail at the sampling instant and VDD2 at the strobe."""
    return (2 * cb * vref - ca * (vdd1 + vdd2)) / ct


def rail_gain(ca, ct):
    """G, the top-plate step per volt of rail."""
    return 2 * ca / ct


def ideal_trip(ca, cb, vref):
    return vref * cb / ca


# Error terms, each referred to the top plates

def preamp_residue(offset, gain):
    """What input offset storage leaves of the preamplifier offset."""
    return offset / (gain + 1)


def latch_referred(offset, gain):
    """An offset or noise at the latch inputs, referred to the top plates."""
    return offset / gain


def output_offset_without_storage(offset, gain):
    return offset * gain


def charge_injection(charge, ct):
    """Top-plate error of a charge mismatch between the two feedback switches."""
    return charge / ct


def bank_mismatch(units, unit_sigma):
    """Relative sigma of a bank of units, each with its own relative sigma."""
    return unit_sigma / math.sqrt(units)


def kt_over_c(ct, temperature, excess=1.0):
    """Differential noise held on the two top plates, each of capacitance CT."""
    return excess * math.sqrt(2 * BOLTZMANN * temperature / ct)


def vref_leakage(current, source_ohms):
    """Change of VREF from the current that off switches draw through the reference's source."""
    return -current * source_ohms


def kit_unit_mismatch(path, geometry):
    """Relative sigma of one cap_cmim unit from the kit's mismatch library (1% um / sqrt(area))."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path} is missing")
    match = re.search(r"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([0-9.eE+-]+)", path.read_text())
    if not match:
        raise ParameterError(f"{path} has no cap_carea_mm agauss line")
    width, length = geometry
    return float(match.group(1)) / math.sqrt(width * length * 1e12)


# Yield

def yield_lower_bound(inside, total, confidence=CONFIDENCE):
    """One-sided Clopper-Pearson lower bound on the yield, from inside good dies of total."""
    if total <= 0 or not 0 <= inside <= total:
        raise ParameterError(f"{inside} good dies of {total} is not a count")
    if inside == 0:
        return 0.0
    return float(stats.beta.ppf(1 - confidence, inside, total - inside + 1))


def ppm_outside(mean, sigma, window=TRIP_WINDOW):
    """Parts per million of a normal trip distribution outside the window."""
    if not sigma > 0:
        raise ParameterError(f"trip sigma {sigma} is not positive")
    low, high = window
    return 1e6 * float(stats.norm.cdf(low, mean, sigma) + stats.norm.sf(high, mean, sigma))


# Dies

@dataclass
class Dies:
    ca: np.ndarray
    cb: np.ndarray
    offset: np.ndarray


def effective_vref(parameters):
    return parameters.vref + vref_leakage(parameters.leakage_current, parameters.vref_source_ohms)


def noise_terms(parameters):
    """Top-plate noise of one decision by source: the held kT/C, the preamplifier and the latch."""
    storage_floor = kt_over_c(parameters.ct, parameters.temperature)
    excess = max(1.0, parameters.sampled_noise / storage_floor)
    return {"storage": kt_over_c(parameters.ct, parameters.temperature, excess),
            "preamp": latch_referred(parameters.preamp_noise, parameters.gain),
            "latch": latch_referred(parameters.latch_noise, parameters.gain)}


def decision_noise_sigma(parameters):
    return math.hypot(*noise_terms(parameters).values())


def input_error(parameters, preamp_offset, latch_offset, injection_charge):
    """A die's input error at the top plates; a positive error raises its trip point."""
    return (preamp_residue(preamp_offset, parameters.gain) + latch_referred(latch_offset, parameters.gain)
            + charge_injection(injection_charge, parameters.ct))


def nominal_die(parameters):
    p = parameters
    offset = input_error(p, p.preamp_offset_mean, p.latch_offset_mean, p.injection_charge_mean)
    return Dies(np.array([p.ca]), np.array([p.cb]), np.array([offset]))


def draw_dies(parameters, count, rng):
    p = parameters
    ca = p.ca + p.ca_unit_part * rng.normal(0.0, bank_mismatch(p.ca_units, p.unit_sigma), count)
    cb = p.cb + p.cb_unit_part * rng.normal(0.0, bank_mismatch(p.cb_units, p.unit_sigma), count)
    offset = input_error(p, rng.normal(p.preamp_offset_mean, p.preamp_offset_sigma, count),
                         rng.normal(p.latch_offset_mean, p.latch_offset_sigma, count),
                         rng.normal(p.injection_charge_mean, p.injection_charge_sigma, count))
    return Dies(ca, cb, offset)


def static_trip(parameters, dies):
    """Held rail at which each die's decision changes, without noise."""
    vref = effective_vref(parameters)
    return vref * dies.cb / dies.ca + dies.offset / rail_gain(dies.ca, parameters.ct)


def decide(parameters, dies, vdd1, vdd2, noise):
    """True where the rail is judged good: the top-plate error, offsets and noise against the step."""
    step = divider_step(dies.ca, dies.cb, parameters.ct, effective_vref(parameters), vdd1, vdd2)
    return -step - dies.offset + noise > 0


# Counter

class Counter:
    """Two consecutive lows assert BOR, eight consecutive highs release it, reset asserts."""

    def __init__(self, count):
        self.bor = np.ones(count, dtype=bool)
        self.run = np.zeros(count, dtype=int)

    def reset(self):
        self.bor[:] = True
        self.run[:] = 0

    def clock(self, good):
        counting = np.where(self.bor, good, ~good)
        self.run = np.where(counting, self.run + 1, 0)
        releases = self.bor & (self.run >= HIGHS_TO_RELEASE)
        asserts = ~self.bor & (self.run >= LOWS_TO_ASSERT)
        changed = releases | asserts
        self.bor = np.where(changed, ~self.bor, self.bor)
        self.run = np.where(changed, 0, self.run)
        return releases, asserts


# Ramps

def ramp(start, stop, duration=RAMP_TIME):
    def rail(time):
        share = np.clip(np.asarray(time) / duration, 0.0, 1.0)
        return start + (stop - start) * share
    return rail


def run_ramp(parameters, dies, rail, rng, clocks, record=False):
    """Clock a rail from reset. Returns first release and first later assertion rails, NaN if none."""
    count = dies.ca.size
    counter = Counter(count)
    counter.reset()
    sigma = decision_noise_sigma(parameters)
    released = np.full(count, np.nan)
    asserted = np.full(count, np.nan)
    trace = {"time": [], "rail": [], "decision": [], "bor": []}
    for index in range(1, clocks + 1):
        strobe = index * CLOCK_PERIOD
        edge = strobe + parameters.resolve_time
        good = decide(parameters, dies, rail(strobe - parameters.sampling_lead), rail(strobe),
                      rng.normal(0.0, sigma, count))
        releases, asserts = counter.clock(good)
        level = rail(edge)
        first_release = releases & np.isnan(released)
        released[first_release] = level
        first_assert = asserts & ~np.isnan(released) & np.isnan(asserted)
        asserted[first_assert] = level
        if record:
            trace["time"].append(edge)
            trace["rail"].append(float(level))
            trace["decision"].append(bool(good[0]))
            trace["bor"].append(bool(counter.bor[0]))
    if record:
        return released, asserted, {name: np.array(values) for name, values in trace.items()}
    return released, asserted


def ramp_clocks():
    return int(round(RAMP_TIME / CLOCK_PERIOD)) + SETTLE_CLOCKS


def rising_ramp_traces(parameters, seed=TRACE_SEED):
    """Rail, decision and BOR at each counting edge of the nominal die's 1 ms rising ramp."""
    check_parameters(parameters)
    rng = np.random.default_rng(seed)
    _, _, trace = run_ramp(parameters, nominal_die(parameters), ramp(RAIL_LOW, RAIL_HIGH), rng,
                           ramp_clocks(), record=True)
    return trace


def corner_figures(parameters, dies_count=DIES, seed=YIELD_SEED):
    """Yield, trip spread, and the 1 ms rising and falling ramps of every die."""
    check_parameters(parameters)
    rng = np.random.default_rng(seed)
    dies = draw_dies(parameters, dies_count, rng)
    trips = static_trip(parameters, dies)
    inside = (trips >= TRIP_WINDOW[0]) & (trips <= TRIP_WINDOW[1])

    rising, _ = run_ramp(parameters, dies, ramp(RAIL_LOW, RAIL_HIGH), rng, ramp_clocks())
    _, falling = run_ramp(parameters, dies, ramp(RAIL_HIGH, RAIL_LOW), rng, ramp_clocks())

    sigma = float(np.std(trips, ddof=1))
    mean = float(np.mean(trips))
    good = int(np.count_nonzero(inside))
    gain = rail_gain(parameters.ca, parameters.ct)
    bound = yield_lower_bound(good, dies_count)
    return {
        "trip_nominal_v": float(static_trip(parameters, nominal_die(parameters))[0]),
        "trip_mean_v": mean,
        "trip_sigma_mv": sigma * 1e3,
        "trip_low_3sigma_v": mean - 3 * sigma,
        "trip_high_3sigma_v": mean + 3 * sigma,
        "yield": good / dies_count,
        "yield_low95": bound,
        "ppm_outside": ppm_outside(mean, sigma),
        "ppm_outside_bound": 1e6 * (1 - bound),
        "release_min_v": float(np.min(rising)) if not np.any(np.isnan(rising)) else math.nan,
        "release_mean_v": float(np.nanmean(rising)),
        "assert_min_v": float(np.min(falling)) if not np.any(np.isnan(falling)) else math.nan,
        "assert_mean_v": float(np.nanmean(falling)),
        "assert_max_v": float(np.nanmax(falling)),
        "noise_sigma_mv": decision_noise_sigma(parameters) / gain * 1e3,
        **{f"noise_{name}_mv": value / gain * 1e3 for name, value in noise_terms(parameters).items()},
        "rail_gain": gain,
    }
