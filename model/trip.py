"""The comparator's trip point and noise, from the parameters of block simulations.

All trip figures are referred to the ramp, as the trip bench refers them, in volts inside and
millivolts where printed. Gates: inam (A-, active: signal and ramp plates), inap (A+, quiet),
inbm (B-, active: held reset plate), inbp (B+, quiet). The preamp's static output
vd = outp - outm is a function of the four gates, swept in DC.

    latch flips when   vd(gates at the strobe) = vd_az + dvd_latch
    vd_az              = vd_static(gates at auto-zero) + residue
    trip               = ramp_t + (inam* - inam_t) / a_ramp + lag
    inam*              : vd_static(inam*, other gates at the trip level) = vd_az + dvd_latch
    lag                = step exp(-t_strobe / tau) / (1 - exp(-t_step / tau))
    hold               = sum of w_g (dg/dt) (t_trip - t_level)   the floating gates' drift
    outputs            = (vd_trip - vd_level) sum of w_g k_g      the outputs' coupling onto the gates,
                         between the trip level's reading and the trip
"""

import json
import math
from pathlib import Path

import numpy

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
GATES = ("inap", "inam", "inbp", "inbm")
# Phase intervals of the sampling run, in order, by the moments that bound them.
INTERVALS = [("injection_az", "az_end", "released"), ("phi1", "released", "phi1_off"),
             ("reset_sample", "phi1_off", "s1_on"), ("injection_s1", "s1_on", "s1_off"),
             ("signal", "s1_off", "s2_settled"), ("ramp", "s2_settled", "trip_level")]
CONVERSIONS = 3
FPN = (0.0, 0.05, 0.1)  # V of pixel offset in each conversion


class ModelError(Exception):
    pass


# PARAMETERS

REQUIRED = ["moments", "levels", "transfers", "slopes", "response", "vd_az_static", "vd_az_forced", "latch_flip",
            "latch_centre",
            "ac_dividers", "feedback", "trip_steps", "first_strobe", "level_time", "held_time",
            "thermal_uv", "unit_f", "transistors", "fingerprint_difference", "trip_fine", "strobe_after_step",
            "step_period"]


def load(path):
    """A stored run of the model bench (model_runs.json); missing, garbled or short fails."""
    try:
        measured = json.loads(Path(path).read_text())
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    except ValueError as error:
        raise ModelError(f"{path}: not JSON ({error})") from None
    missing = [key for key in REQUIRED if key not in measured] if isinstance(measured, dict) else REQUIRED
    if missing:
        raise ModelError(f"{path}: no " + ", ".join(missing))
    return measured


def slope(x, y):
    """Least-squares slope of a short DC sweep."""
    x, y = numpy.asarray(x, float), numpy.asarray(y, float)
    if x.size < 3 or not (numpy.all(numpy.isfinite(x)) and numpy.all(numpy.isfinite(y))):
        raise ModelError("a sweep has fewer than three finite points")
    if numpy.ptp(x) <= 0:
        raise ModelError("a sweep does not move its source")
    return float(numpy.polyfit(x, y, 1)[0])


def divider(moments, gate, plate, before, after):
    """A gate's move over a plate's move between two moments, for each conversion."""
    ratios = []
    for early, late in zip(moments[before], moments[after]):
        moved = late[plate] - early[plate]
        if abs(moved) < 1e-3:
            raise ModelError(f"{plate} moved only {moved * 1e3:.3g} mV from {before} to {after}")
        ratios.append((late[gate] - early[gate]) / moved)
    return ratios


def static_crossing(inam, vd, target):
    """The inam at which the swept static output crosses the target; the sweep must be monotonic
    and must span it."""
    inam, vd = numpy.asarray(inam, float), numpy.asarray(vd, float)
    if inam.size < 3 or inam.size != vd.size or not numpy.all(numpy.isfinite(vd)):
        raise ModelError("a transfer sweep is short or not finite")
    steps = numpy.diff(vd)
    if not (numpy.all(steps < 0) or numpy.all(steps > 0)):
        raise ModelError("a transfer sweep is not monotonic")
    if not min(vd[0], vd[-1]) <= target <= max(vd[0], vd[-1]):
        raise ModelError(f"the transfer sweep ({vd.min():.4g} to {vd.max():.4g} V) does not reach "
                         f"the latch's threshold {target:.4g} V")
    order = numpy.argsort(vd)
    return float(numpy.interp(target, vd[order], inam[order]))


def time_constant(frequency, gain):
    """Single-pole time constant from the -3 dB point of an AC response."""
    frequency, gain = numpy.asarray(frequency, float), numpy.asarray(gain, float)
    if frequency.size < 3 or not (numpy.all(gain > 0) and numpy.all(numpy.diff(frequency) > 0)):
        raise ModelError("the AC response is short or not positive")
    corner = gain[0] / math.sqrt(2)
    below = numpy.flatnonzero(gain < corner)
    if not below.size or below[0] == 0:
        raise ModelError("the AC response has no -3 dB point inside its band")
    index = below[0]
    logs = numpy.log(frequency[index - 1:index + 1])
    f3db = math.exp(numpy.interp(-corner, -gain[index - 1:index + 1], logs))
    return 1 / (2 * math.pi * f3db), float(gain[0])


def staircase_lag(step, tau, after, period):
    """How far a single-pole output trails a staircase, at a strobe `after` each step."""
    if tau <= 0:
        raise ModelError("time constant not positive")
    return step * math.exp(-after / tau) / (1 - math.exp(-period / tau))


# TRIP

def trip_point(transfer, target, ramp_t, inam_t, ramp_ratio, lag):
    """Ramp level at which the latch flips, from the static transfer at the trip level."""
    inam = static_crossing(transfer[0], transfer[1], target)
    return ramp_t + (inam - inam_t) / ramp_ratio + lag


def latch_step(measured, ramp_ratio, lag):
    """The output change since auto-zero at which the latch flips, from the forced-gate run."""
    transfer = measured["transfers"][0]
    inam_flip = measured["latch_centre"] + ramp_ratio * (measured["latch_flip"] - lag)
    inam, vd = numpy.asarray(transfer[0]), numpy.asarray(transfer[1])
    if not inam.min() <= inam_flip <= inam.max():
        raise ModelError("the latch flipped outside the transfer sweep")
    return float(numpy.interp(inam_flip, inam, vd)) - measured["vd_az_forced"]


def weights(slopes, ramp_ratio):
    """Each gate's share of the output against inam's, referred to the ramp."""
    gain = slopes["inam"] * ramp_ratio
    return {gate: -slopes[gate] / gain for gate in GATES}


def hold_drift(measured, number, ramp_ratio, error):
    """The gates' drift from the trip level's reading to the trip bench's strobe at this trip
    error (V), ramp-referred. The trip bench's staircase starts half its steps below the ideal."""
    moments = measured["moments"]
    span = measured["held_time"] - measured["level_time"]
    steps = measured["trip_steps"] / 2 + error / measured["trip_fine"]
    moment = measured["first_strobe"] + measured["step_period"] * steps
    weight = weights(measured["slopes"], ramp_ratio)
    rate = {g: (moments["held"][number][g] - moments["trip_level"][number][g]) / span for g in GATES}
    return sum(weight[g] * rate[g] for g in GATES) * (moment - measured["level_time"])


def output_coupling(measured, number, ramp_ratio, target):
    """The gates follow the outputs by k_g each; from the sampling run's reading at the ideal
    trip level to the trip the outputs move to the latch's threshold, ramp-referred."""
    at = measured["moments"]["trip_level"][number]
    weight = weights(measured["slopes"], ramp_ratio)
    return (target - (at["outp"] - at["outm"])) * sum(weight[g] * measured["feedback"][g] for g in GATES)


def terms(measured, number, ramp_ratio, latch, residue, lag, conversion_gain, hold, outputs):
    """Linear breakdown of one conversion's trip error (V, ramp-referred). Each gate's move over
    a phase is weighted by its share of the output against inam's:

        trip - ideal = (ramp_t - ideal) + sum over phases and gates of w_g dg
                       + residue / gain + latch / gain + lag,   w_g = -S_g / (S_inam a_ramp)

    inam's own move with the ramp cancels the ramp's, so the signal plate's move against the
    ramp's is the signal term; the reset sample and S1's injection are inbm's own moves; every
    other move after auto-zero is coupling. The signal term is then split: the ratio term is
    (Csig/Cramp - 1)(vrst - vsig) with the small-signal Csig/Cramp, the offset term is the pixel
    offset as the signal plate carries it against the reset sample's, and what is left of it
    (charge that phi1 left on the signal plate, coupling while the outputs are saturated) joins
    the coupling."""
    moments, slopes = measured["moments"], measured["slopes"]
    gain = slopes["inam"] * ramp_ratio
    weight = {gate: -slopes[gate] / gain for gate in GATES}
    levels = measured["levels"]
    moves = {name: {g: weight[g] * (moments[late][number][g] - moments[early][number][g]) for g in GATES}
             for name, early, late in INTERVALS}
    ideal = levels[f"r0_{number}"] + levels[f"vrst_{number}"] - levels[f"vsig_{number}"]
    own = {"signal": "inam", "ramp": "inam", "reset_sample": "inbm", "injection_s1": "inbm"}
    coupling = sum(value for name, move in moves.items() if name != "injection_az"
                   for gate, value in move.items() if own.get(name) != gate)
    signal = moves["signal"]["inam"] + moments["s2_settled"][number]["ramp"] - ideal
    ratio = (conversion_gain - 1) * (levels[f"vrst_{number}"] - levels[f"vsig_{number}"])
    offset = levels[f"vrst_{number}"] - levels["vrst_0"]
    return {
        "ratio": ratio,
        "offset": moves["reset_sample"]["inbm"] - conversion_gain * offset,
        "injection_az": sum(moves["injection_az"].values()),
        "injection_s1": moves["injection_s1"]["inbm"],
        "coupling": coupling + signal - ratio + conversion_gain * offset,
        "residue": residue / gain,
        "latch": latch / gain,
        "lag": lag,
        "hold": hold,
        "outputs": outputs,
    }


def evaluate(measured):
    """Every parameter and figure of the model for one run (one corner or sample)."""
    moments = measured["moments"]
    ramp_ratios = divider(moments, "inam", "ramp", "s2_settled", "trip_level")
    signal_ratios = divider(moments, "inam", "psig", "s1_off", "s2_settled")
    reset_ratio = divider({k: moments[k][2:] for k in moments}, "inbm", "prst", "phi1_off", "s1_on")[0]
    dividers = measured["ac_dividers"]
    conversion_gain = dividers["a_signal"] / dividers["a_ramp"]
    if not 0.9 < conversion_gain < 1.1:
        raise ModelError(f"Csig / Cramp = {conversion_gain:.4g} is not plausible")
    tau, dc_gain = time_constant(*measured["response"])
    lag = staircase_lag(measured["trip_fine"], tau, measured["strobe_after_step"], measured["step_period"])
    latch = latch_step(measured, ramp_ratios[0], lag)

    trips, breakdown = [], []
    for number in range(CONVERSIONS):
        levels = measured["levels"]
        at = moments["trip_level"][number]
        reset = moments["az_end"][number]
        vd_az = reset["outp"] - reset["outm"]
        target = vd_az + latch
        level = trip_point(measured["transfers"][number], target, at["ramp"], at["inam"], ramp_ratios[number], lag)
        outputs = output_coupling(measured, number, ramp_ratios[number], target)
        level += outputs
        ideal = levels[f"r0_{number}"] + levels[f"vrst_{number}"] - levels[f"vsig_{number}"]
        # the trip's own time sets how long the gates drift: a fixed point, reached in a few steps
        hold = 0.0
        for _ in range(20):
            previous, hold = hold, hold_drift(measured, number, ramp_ratios[number], level + hold - ideal)
            if abs(hold - previous) < 1e-9:
                break
        else:
            raise ModelError("the gates' drift does not settle on a trip")
        trips.append(level + hold - ideal)
        parts = terms(measured, number, ramp_ratios[number], latch, vd_az - measured["vd_az_static"], lag,
                      conversion_gain, hold, outputs)
        parts["pair"] = trips[-1] - sum(parts.values())
        breakdown.append(parts)

    noise = frozen_noise(measured, ramp_ratios[0], reset_ratio)
    transistors = measured["transistors"]
    model = {"trip_mv": trips[0] * 1e3, "shift50_mv": (trips[1] - trips[0]) * 1e3,
             "shift100_mv": (trips[2] - trips[0]) * 1e3}
    return {
        "model": model,
        "transistors": transistors,
        "shift_error_mv": worst_error(model, transistors),
        "terms_mv": [{name: value * 1e3 for name, value in parts.items()} for parts in breakdown],
        "ramp_ratio": ramp_ratios, "signal_ratio": signal_ratios, "reset_ratio": reset_ratio,
        "conversion_gain": conversion_gain, "ac_dividers": dividers,
        "large_signal_gain": [s / r for s, r in zip(signal_ratios, ramp_ratios)],
        "gm_ratio": measured["slopes"]["inbm"] / measured["slopes"]["inam"],
        "gain_inam": measured["slopes"]["inam"], "gain_inbm": measured["slopes"]["inbm"],
        "dc_gain": dc_gain, "tau_ns": tau * 1e9, "lag_mv": lag * 1e3, "latch_dvd_mv": latch * 1e3,
        "noise_uv": noise, "fingerprint_difference_uv": measured["fingerprint_difference"] * 1e6,
    }


def worst_error(model, transistors):
    """Model less transistors for the 50 and 100 mV shifts: the larger in size, with its sign;
    None where the transistors' run found no trip."""
    if "error" in transistors:
        return None
    errors = [model[name] - transistors[name] for name in ("shift50_mv", "shift100_mv")]
    if not all(math.isfinite(e) for e in errors):
        raise ModelError("a shift is not finite")
    return max(errors, key=abs)


# NOISE

def frozen_noise(measured, ramp_ratio, reset_ratio):
    """kT/C held on the four gates when auto-zero opens and on the reset plate when S1 opens,
    ramp-referred, beside the amplifier's .noise estimate (uV rms)."""
    slopes = measured["slopes"]
    unit = measured["unit_f"]
    if not 10e-15 < unit < 10e-12:
        raise ModelError(f"unit capacitor {unit:g} F is not plausible")
    gain = slopes["inam"] * ramp_ratio
    # Each active gate's capacitance is its unit over its divider; each quiet gate is built alike.
    capacitance = {"inam": unit / ramp_ratio, "inap": unit / ramp_ratio,
                   "inbm": unit / reset_ratio, "inbp": unit / reset_ratio}
    weight = {gate: slopes[gate] / gain for gate in GATES}
    held_reset = unit * (1 - reset_ratio)
    out = {}
    for celsius in (27, 85):
        kt = BOLTZMANN * (celsius + KELVIN)
        az = sum(kt / capacitance[g] * weight[g] ** 2 for g in GATES)
        s1 = kt / held_reset * (weight["inbm"] * reset_ratio) ** 2
        thermal = measured["thermal_uv"][str(celsius)] if str(celsius) in measured["thermal_uv"] \
            else measured["thermal_uv"][celsius]
        frozen = math.sqrt(az + s1) * 1e6
        out[str(celsius)] = {"thermal": thermal, "frozen_az": math.sqrt(az) * 1e6, "frozen_s1": math.sqrt(s1) * 1e6,
                             "frozen": frozen, "total": math.hypot(thermal, frozen)}
    return out


# FIGURES

def figures(result):
    """What the bench prints: the row's figure first, then the model's own."""
    out = {"shift_error_mv": result["shift_error_mv"]} if result["shift_error_mv"] is not None else {}
    for name, value in result["model"].items():
        out[f"model_{name}"] = value
    for name, value in result["transistors"].items():
        if name != "error":
            out[f"transistor_{name}"] = value
    for name, value in result["terms_mv"][0].items():
        out[f"term_{name}_mv"] = value
    out["conversion_gain"] = result["conversion_gain"]
    out["tau_ns"] = result["tau_ns"]
    for celsius, noise in result["noise_uv"].items():
        out[f"thermal_{celsius}c_uv"] = noise["thermal"]
        out[f"frozen_{celsius}c_uv"] = noise["frozen"]
        out[f"noise_total_{celsius}c_uv"] = noise["total"]
    out["fingerprint_difference_uv"] = result["fingerprint_difference_uv"]
    return out
