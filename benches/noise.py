"""Post script of the noise bench: integrates the per-device output noise and refers it to the ramp.

in_uv = sqrt(integral of the differential output noise at the latch input, 1 Hz to 1 GHz)
        / the ramp-to-that-node gain at its low-frequency plateau

Reads what benches/noise.sp wrote in $SIGNOFF_DIR (or the folder given as the one argument) and
prints figures as 'name = number'. Exits non-zero on a missing or garbled file, a NaN term, or a
negative term other than the channel thermal term of a fully-on nfet_g5v0d10v5 switch. That one,
a known fault of the kit's model, is replaced by the bound 4kT/Ron across the switch, weighted
with the transfer that the deck measured from a 1 A current between its drain and source. A
device is taken to be that switch when its term follows the switch's transfer at every
frequency, since an extracted netlist renames devices.
"""
import math
import os
import sys

import wrdata

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
F_LOW = 1.0
F_HIGH = 1e9
PLATEAU_LOW = 100.0
PLATEAU_HIGH = 1e4
# the gain may vary this much across the plateau band
PLATEAU_FLATNESS = 1.02
# fully on: conductance above this (1 MOhm)
SWITCH_GDS_MIN = 1e-6
# a term follows a transfer when their ratio stays within this share of its median
FOLLOW_TOLERANCE = 0.01
SWITCH_MODEL = "nfet_g5v0d10v5"
CHANNEL_THERMAL = ".id"
# power of f beyond which a segment is taken as a straight line
STEEPEST = 20
# a negative density smaller than this share of the total at that frequency is rounding
ROUNDING_SHARE = 1e-9
# the terms must add up to ngspice's own total within this share
SUM_TOLERANCE = 1e-3
SPECTRUM = "onoise_spectrum"
TOP_COUNT = 5


class BenchError(Exception):
    pass


def read_columns(path):
    """A wrdata file with a header of vector names: returns the names and the columns."""
    try:
        names, data = wrdata.read(path)
    except ValueError as error:
        raise BenchError(str(error)) from None
    return names, [list(map(float, column)) for column in data.T]


def check_grid(path, frequency):
    if any(not math.isfinite(f) or f <= 0 for f in frequency):
        raise BenchError(f"{path}: frequency not positive")
    if any(b <= a for a, b in zip(frequency, frequency[1:])):
        raise BenchError(f"{path}: frequency not rising")
    if frequency[0] > F_LOW * (1 + 1e-6) or frequency[-1] < F_HIGH * (1 - 1e-6):
        raise BenchError(f"{path}: frequency {frequency[0]:g} to {frequency[-1]:g} Hz "
                         f"does not span {F_LOW:g} to {F_HIGH:g} Hz")


def segment_integral(f1, s1, f2, s2, low, high):
    """Integral over [low, high] inside [f1, f2] of a density that is a power of f between the
    points (exact for white and 1/f noise), or a straight line where a value is not positive
    or the slope is steeper than any noise spectrum."""
    if high <= low:
        return 0.0
    exponent = math.log(s2 / s1) / math.log(f2 / f1) if s1 > 0 and s2 > 0 else None
    if exponent is not None and abs(exponent) < STEEPEST:
        power = exponent + 1
        if abs(power) < 1e-9:
            return s1 * f1 * math.log(high / low)
        return s1 * f1 / power * ((high / f1) ** power - (low / f1) ** power)
    slope = (s2 - s1) / (f2 - f1)
    return (s1 + slope * ((low + high) / 2 - f1)) * (high - low)


def integrate(frequency, density, low=F_LOW, high=F_HIGH):
    total = 0.0
    for f1, f2, s1, s2 in zip(frequency, frequency[1:], density, density[1:]):
        total += segment_integral(f1, s1, f2, s2, max(f1, low), min(f2, high))
    return total


def plateau_gain(frequency, gain):
    """Geometric mean of the gain over the plateau band, which must be flat."""
    band = [g for f, g in zip(frequency, gain) if PLATEAU_LOW <= f <= PLATEAU_HIGH]
    if len(band) < 3:
        raise BenchError("gain: too few points in the plateau band")
    if any(not math.isfinite(g) or g <= 0 for g in band):
        raise BenchError("gain: not positive in the plateau band")
    if max(band) / min(band) > PLATEAU_FLATNESS:
        raise BenchError(f"gain: no plateau between {PLATEAU_LOW:g} and {PLATEAU_HIGH:g} Hz "
                         f"({min(band):.4g} to {max(band):.4g})")
    return math.exp(sum(math.log(g) for g in band) / len(band))


def split_terms(names):
    """Separates ngspice's per-device totals from the noise sources under them.
    A name is a device total when other names extend it by '.' or '_'."""
    noise = [n for n in names if n.startswith("onoise") and n != SPECTRUM]
    totals = {n for n in noise if any(o.startswith(n + ".") or o.startswith(n + "_") for o in noise)}
    terms = {}
    for name in noise:
        if name in totals:
            continue
        owners = [t for t in totals if name.startswith(t + ".") or name.startswith(t + "_")]
        terms[name] = max(owners, key=len) if owners else name
    return terms


def device_name(total):
    """onoise.m.xcore.xpreamp.xma1.msky130_fd_pr__nfet_g5v0d10v5 -> m.xcore.xpreamp.xma1.msky130..."""
    for prefix in ("onoise.", "onoise_"):
        if total.startswith(prefix):
            return total[len(prefix):]
    return total


def instance_name(total):
    """The instance path down to the last subcircuit: xcore.xpreamp.xma1."""
    parts = device_name(total).split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    while len(parts) > 1 and not parts[-1].startswith("x"):
        parts = parts[:-1]
    return ".".join(parts)


def block_name(instance):
    parts = instance.split(".")
    return parts[-2][1:] if len(parts) > 1 else "bench"


def read_op(path):
    """temp_c and the switches with their on-conductance and transfer file."""
    if not os.path.isfile(path):
        raise BenchError(f"missing file {path}")
    temperature = None
    switches = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            words = line.split()
            try:
                if words and words[0] == "temp_c" and len(words) == 2:
                    temperature = float(words[1])
                elif words and words[0] == "switch" and len(words) == 4:
                    switches[words[1]] = {"gds": float(words[2]), "transfer": words[3]}
                elif words:
                    raise ValueError
            except ValueError:
                raise BenchError(f"{path}:{number}: garbled: {line.strip()}") from None
    if temperature is None or not math.isfinite(temperature):
        raise BenchError(f"{path}: no temp_c")
    return temperature, switches


def read_transfer(folder, switch, frequency):
    path = os.path.join(folder, os.path.basename(switch["transfer"]))
    names, columns = read_columns(path)
    if len(names) != 2:
        raise BenchError(f"{path}: expected frequency and one transfer")
    zfrequency, transfer = columns
    if len(zfrequency) != len(frequency) or any(
            abs(a - b) > 1e-6 * b for a, b in zip(zfrequency, frequency)):
        raise BenchError(f"{path}: frequencies differ from the noise run's")
    if any(not math.isfinite(z) or z < 0 for z in transfer):
        raise BenchError(f"{path}: transfer not a positive number")
    return transfer


def follows(density, transfer):
    """True when density / transfer is one constant over the band where the transfer matters."""
    top = max(transfer)
    ratios = [d / z for d, z in zip(density, transfer) if top > 0 and z > 1e-6 * top]
    if not ratios:
        return False
    middle = sorted(ratios)[len(ratios) // 2]
    return middle != 0 and all(abs(r - middle) <= FOLLOW_TOLERANCE * abs(middle) for r in ratios)


def switch_bound(device, switch, transfer, temperature):
    """4kT/Ron across a fully-on switch, to the output: 4kT gds |Z|^2 in V^2/Hz."""
    if SWITCH_MODEL not in device:
        raise BenchError(f"{device}: negative thermal noise, and not a {SWITCH_MODEL}")
    gds = switch["gds"]
    if not (math.isfinite(gds) and gds > SWITCH_GDS_MIN):
        raise BenchError(f"{device}: negative thermal noise, and not fully on (gds {gds:g} S)")
    four_kt = 4 * BOLTZMANN * (temperature + KELVIN)
    return [four_kt * gds * z for z in transfer]


def analyse(folder):
    temperature, switches = read_op(os.path.join(folder, "noise_op.txt"))

    path = os.path.join(folder, "noise_density.txt")
    names, columns = read_columns(path)
    if names[0] != "frequency":
        raise BenchError(f"{path}: first column is not frequency")
    frequency = columns[0]
    check_grid(path, frequency)
    transfers = {label: read_transfer(folder, switch, frequency) for label, switch in switches.items()}
    vectors = dict(zip(names, columns))
    if SPECTRUM not in vectors:
        raise BenchError(f"{path}: no {SPECTRUM} (was sqrnoise set?)")
    terms = split_terms(names)
    if not terms:
        raise BenchError(f"{path}: no per-device noise (pts_per_summary)")
    spectrum = vectors[SPECTRUM]
    if any(not math.isfinite(s) for s in spectrum):
        raise BenchError(f"{path}: {SPECTRUM} not a number")

    # the scale of each frequency: the terms' magnitudes, as the total itself can be negative
    scale = [sum(abs(vectors[t][index]) for t in terms) for index in range(len(frequency))]
    for index, total in enumerate(spectrum):
        added = sum(vectors[t][index] for t in terms)
        if not abs(added - total) <= SUM_TOLERANCE * scale[index]:
            raise BenchError(f"{path}: terms add to {added:g}, not {total:g} V^2/Hz, "
                             f"at {frequency[index]:g} Hz")

    replaced = []
    powers = {}
    for term, total in terms.items():
        density = vectors[term]
        if any(math.isnan(s) for s in density):
            raise BenchError(f"{term}: NaN")
        if any(s < -ROUNDING_SHARE * t for s, t in zip(density, scale)):
            device = device_name(total)
            across = [label for label in switches if follows(density, transfers[label])]
            if term != total + CHANNEL_THERMAL or not across:
                raise BenchError(f"{term}: negative noise")
            label = across[0]
            density = switch_bound(device, switches[label], transfers[label], temperature)
            replaced.append(f"{device} (switch {label})")
        powers[term] = integrate(frequency, [max(s, 0.0) for s in density])

    path = os.path.join(folder, "noise_gain.txt")
    names, columns = read_columns(path)
    if len(names) != 2 or names[0] != "frequency":
        raise BenchError(f"{path}: expected frequency and gain")
    check_grid(path, columns[0])
    gain = plateau_gain(*columns)

    power = sum(powers.values())
    devices = {}
    for term, value in powers.items():
        instance = instance_name(terms[term])
        devices.setdefault(instance, {"power": 0.0, "flicker": 0.0})
        devices[instance]["power"] += value
        if "1overf" in term:
            devices[instance]["flicker"] += value
    blocks = {}
    for instance, share in devices.items():
        blocks[block_name(instance)] = blocks.get(block_name(instance), 0.0) + share["power"]
    flicker = sum(share["flicker"] for share in devices.values())
    return {"power": power, "gain": gain, "flicker": flicker, "devices": devices,
            "blocks": blocks, "replaced": replaced, "temperature": temperature}


def referred_uv(power, gain):
    return 1e6 * math.sqrt(power) / gain


def report(result):
    gain = result["gain"]
    lines = [
        f"in_uv = {referred_uv(result['power'], gain):.6g}",
        f"out_uv = {1e6 * math.sqrt(result['power']):.6g}",
        f"gain_plateau = {gain:.6g}",
        f"flicker_share = {result['flicker'] / result['power']:.4g}",
        f"switch_terms_replaced = {len(result['replaced'])}",
    ]
    for block in sorted(result["blocks"]):
        lines.append(f"{block}_uv = {referred_uv(result['blocks'][block], gain):.6g}")
    ranked = sorted(result["devices"].items(), key=lambda item: item[1]["power"], reverse=True)
    for rank, (instance, share) in enumerate(ranked[:TOP_COUNT], start=1):
        lines.append(f"top{rank}_uv = {referred_uv(share['power'], gain):.6g}")
        lines.append(f"# top{rank} is {instance}, flicker {100 * share['flicker'] / share['power']:.0f}%")
    for device in result["replaced"]:
        lines.append(f"# {device}: negative channel thermal noise replaced by 4kT/Ron")
    return lines


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("noise.py: no folder: give one or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        result = analyse(folder)
    except BenchError as error:
        print(f"noise.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(result)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
