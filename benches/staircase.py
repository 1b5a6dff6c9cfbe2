"""Trip points and decisions of the staircase benches, from the strobes a run wrote.

Usage: staircase.py trip|decide|convgain, in the run's folder ($SIGNOFF_DIR), which holds
strobes.txt (time, en, q, ramp) and run.log (the levels each conversion simulated).
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy

import wrdata

SETTLE = 15e-9  # q is read this long after each strobe; the latch decides in under 8 ns
WINDOW = 1000e-9  # phi2 starts this long into each conversion
BAND = 0.25e-3  # widest band of ramp over which the decisions may disagree
OFFSET_STEP = 0.05  # V of pixel offset between the trip bench's conversions
OFFSET_SLACK = 5e-3
LINE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.I)


def read_strobes(path):
    """Columns time, en, q, ramp, as wrdata writes them."""
    names, table = wrdata.read(path)
    if names[0] != "time" or table.shape[1] != 4 or not numpy.all(numpy.isfinite(table)):
        raise ValueError(f"{path} is not four finite columns under time")
    if numpy.any(numpy.diff(table[:, 0]) < 0):
        raise ValueError(f"{path}: time goes backwards")
    return table.T


def read_levels(text):
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                continue
    return found


def level(levels, name):
    if name not in levels or not math.isfinite(levels[name]):
        raise ValueError(f"run.log gives no {name}")
    return levels[name]


def strobes(time, en, threshold):
    """Times at which en rises through the threshold."""
    high = en > threshold
    rising = numpy.flatnonzero(~high[:-1] & high[1:])
    return time[rising] + (threshold - en[rising]) / (en[rising + 1] - en[rising]) * (time[rising + 1] - time[rising])


def decisions(table, threshold, start, stop):
    """(ramp at the strobe, q after it, strobe time) for each strobe in [start, stop)."""
    time, en, q, ramp = table
    found = []
    for moment in strobes(time, en, threshold):
        if start <= moment < stop and moment + SETTLE <= time[-1]:
            found.append((float(numpy.interp(moment, time, ramp)), bool(numpy.interp(moment + SETTLE, time, q) > threshold), moment))
    return found


def trip(found):
    """Midway between the highest ramp that q saw low and the lowest that it saw high. Where
    the two overlap, the decisions in between disagree; up to BAND of that is taken as the
    latch's own uncertainty, and the trip is still the middle of it."""
    lows = [ramp for ramp, high, _ in found if not high]
    highs = [ramp for ramp, high, _ in found if high]
    if not highs:
        raise ValueError("q never went high in the window: the trip lies above it")
    if not lows or min(ramp for ramp, _, _ in found) in highs:
        raise ValueError("q was high at the first strobe: the trip lies below the window")
    if max(lows) - min(highs) > BAND:
        raise ValueError(f"the decisions disagree over {(max(lows) - min(highs)) * 1e3:.3g} mV of ramp")
    return (max(lows) + min(highs)) / 2


def resolve_time(table, threshold, moment):
    """How long q took to cross the threshold after a strobe at this moment."""
    time, _, q, _ = table
    after = numpy.flatnonzero((time > moment) & (q > threshold))
    if not after.size:
        raise ValueError("q never rose after the strobe")
    index = after[0]
    return float(time[index - 1] + (threshold - q[index - 1]) / (q[index] - q[index - 1]) * (time[index] - time[index - 1]) - moment)


def conversion(table, levels, threshold, number, tconv):
    start = number * tconv + WINDOW
    found = decisions(table, threshold, start, (number + 1) * tconv)
    ideal = level(levels, f"vrst_{number}") - level(levels, f"vsig_{number}")
    return found, level(levels, f"r0_{number}") + ideal


def conversions(levels):
    """How many conversions the run printed levels for: vrst_0, vrst_1, ... in order."""
    count = 0
    while f"vrst_{count}" in levels:
        count += 1
    return count


def offset_steps(levels, count):
    """Each conversion's pixel offset against conversion 0, in whole 50 mV steps, from the
    reset and signal levels that the run simulated. Both levels must carry the same offset."""
    steps = []
    for number in range(count):
        reset = level(levels, f"vrst_{number}") - level(levels, "vrst_0")
        signal = level(levels, f"vsig_{number}") - level(levels, "vsig_0")
        step = round(reset / OFFSET_STEP)
        if abs(reset - step * OFFSET_STEP) > OFFSET_SLACK or abs(signal - step * OFFSET_STEP) > OFFSET_SLACK:
            raise ValueError(f"conversion {number} carries {reset * 1e3:.4g} mV of offset on its reset level and "
                             f"{signal * 1e3:.4g} mV on its signal level, not one multiple of 50 mV")
        steps.append(step)
    return steps


SHIFT_NAMES = {1: "shift50p_mv", -1: "shift50n_mv", 2: "shift100_mv", -2: "shift100n_mv"}


def trip_figures(table, levels, threshold):
    """Trip of conversion 0, ramp-referred from ideal, and each other conversion's shift from it,
    named by its offset. shift50_mv is the larger of the two signs' shifts at 50 mV."""
    tconv = level(levels, "tconv_ns") * 1e-9
    count = conversions(levels)
    if count < 2:
        raise ValueError("run.log gives the levels of fewer than two conversions")
    steps = offset_steps(levels, count)
    trips = []
    for number in range(count):
        found, ideal = conversion(table, levels, threshold, number, tconv)
        trips.append((trip(found) - ideal) * 1e3)
    result = {"trip_mv": trips[0]}
    for number in range(1, count):
        name = SHIFT_NAMES.get(steps[number])
        if name is None or name in result:
            raise ValueError(f"conversion {number} repeats or has no place: {steps[number] * 50} mV of offset")
        result[name] = trips[number] - trips[0]
    if "shift50p_mv" not in result:
        raise ValueError("no conversion carries +50 mV of offset")
    result["shift50_mv"] = max((result[name] for name in ("shift50p_mv", "shift50n_mv") if name in result), key=abs)
    return result


def convgain_figures(table, levels, threshold):
    """Static trips of a conversion at a large signal and one at a small signal, each on a fine
    staircase, and the conversion gain between them: a trip at ramp R0 + G (vrst - vsig) + offset
    gives G - 1 = (static_0 - static_1) / (signal_0 - signal_1)."""
    tconv = level(levels, "tconv_ns") * 1e-9
    if conversions(levels) != 2:
        raise ValueError("run.log does not give the levels of exactly two conversions")
    statics, signals = [], []
    for number in range(2):
        found, ideal = conversion(table, levels, threshold, number, tconv)
        statics.append(trip(found) - ideal)
        signals.append(level(levels, f"vrst_{number}") - level(levels, f"vsig_{number}"))
    if abs(signals[0] - signals[1]) < 0.1:
        raise ValueError(f"the two signals differ by {abs(signals[0] - signals[1]) * 1e3:.4g} mV, too little for a gain")
    error = (statics[0] - statics[1]) / (signals[0] - signals[1])
    return {"static_trip_0_mv": statics[0] * 1e3, "signal_0_v": signals[0],
            "static_trip_1_mv": statics[1] * 1e3, "signal_1_v": signals[1],
            "gain_error_pct": error * 100}


def decide_figures(table, levels, threshold):
    """Conversion 0 finds the static trip on a fine staircase; conversion 1 steps 1 mV each
    strobe through it, and every strobe 1 mV or more from that trip must decide right."""
    tconv = level(levels, "tconv_ns") * 1e-9
    fine, ideal_fine = conversion(table, levels, threshold, 0, tconv)
    static = trip(fine) - ideal_fine
    coarse, ideal_coarse = conversion(table, levels, threshold, 1, tconv)
    if len(coarse) < 10:
        raise ValueError("too few strobes in the 1 mV staircase")
    wrong, checked, first_high = 0, 0, None
    for ramp, high, moment in coarse:
        overdrive = ramp - ideal_coarse - static
        if abs(overdrive) >= 1e-3 - 1e-6:
            checked += 1
            wrong += high != (overdrive > 0)
        if high and first_high is None:
            first_high = moment
    if not any(overdrive < -1e-3 for overdrive in [r - ideal_coarse - static for r, _, _ in coarse]) or not any(
            r - ideal_coarse - static > 1e-3 for r, _, _ in coarse):
        raise ValueError("the 1 mV staircase does not pass through the static trip")
    if first_high is None:
        raise ValueError("q never went high in the 1 mV staircase")
    return {"wrong_decisions": wrong, "checked_strobes": checked, "static_trip_mv": static * 1e3,
            "resolve_ns": resolve_time(table, threshold, first_high) * 1e9}


def main(argv):
    figures = {"trip": trip_figures, "decide": decide_figures, "convgain": convgain_figures}
    if len(argv) != 2 or argv[1] not in figures:
        print("usage: staircase.py trip|decide|convgain", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        threshold = float(os.environ["SIGNOFF_DVDD"]) / 2
        table = read_strobes(folder / "strobes.txt")
        levels = read_levels((folder / "run.log").read_text())
        result = figures[argv[1]](table, levels, threshold)
    except (OSError, KeyError, ValueError) as error:
        print(f"staircase.py: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
