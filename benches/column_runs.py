"""Figures of the whole-column special cases, from the levels and strobes their runs simulated.

Usage: column_runs.py backtoback|outofrange|hold, in the run's folder ($SIGNOFF_DIR);
column_runs.py compare LONG WINDOW, with the folders of a full conversion and of a
32-step window run at the same corner.
"""

import math
import os
import sys
from pathlib import Path

import numpy

import column
import staircase
import wrdata

BEFORE = 1e-9  # the ramp and the latch inputs are read this long before each strobe
AFTER_S1 = 8e-9  # the held plate is first read this long after S1 opens
TRIP_AGREEMENT = 0.2e-3  # a long hold's trip against a 32-step window's


def conversion_levels(text, number):
    """The levels of one conversion of a run that prints each under its name and _number."""
    suffix = f"_{number}"
    lines = []
    for line in text.splitlines():
        match = column.LINE.match(line)
        if match and match[1].lower().endswith(suffix):
            lines.append(f"{match[1][:-len(suffix)]} = {match[2]}")
    return column.read_levels("\n".join(lines))


def latch_margin(figures, dvdd):
    """Closest approach of a latch input to either rail."""
    return min(figures["latch_in_low_v"], dvdd - figures["latch_in_high_v"])


def extra(levels, name):
    value = levels.get(name)
    if value is None or not math.isfinite(value):
        raise ValueError(f"the run printed no {name}")
    return value


def backtoback_figures(text, dvdd):
    found = {}
    margins = []
    for number in (1, 2):
        figures = column.figures(conversion_levels(text, number), dvdd)
        found[f"code_{number}"] = figures["code"]
        found[f"ideal_code_{number}"] = figures["ideal_code"]
        found[f"code_error_{number}_lsb"] = figures["code_error_lsb"]
        margins.append(latch_margin(figures, dvdd))
    found["latch_in_margin_v"] = min(margins)
    return found


def outofrange_figures(text, dvdd):
    """The overrange result (1023 with the flag) counts as right; any other code is held to
    the ideal one."""
    column_levels = column.read_levels(text)
    figures = column.figures(column_levels, dvdd)
    levels = staircase.read_levels(text)
    overrange = figures["code"] == 1023 and column_levels["ovr_v"] > dvdd / 2
    return {
        "code": figures["code"],
        "ideal_code": figures["ideal_code"],
        "code_error_lsb": figures["code_error_lsb"],
        "overrange": int(overrange),
        "range_error_lsb": 0 if overrange else figures["code_error_lsb"],
        "prst_settle_mv": extra(levels, "prst_settle") * 1e3,
        "psig_settle_mv": extra(levels, "psig_settle") * 1e3,
        "psig_first_strobe_mv": extra(levels, "psig_first_strobe") * 1e3,
        "latch_in_low_v": figures["latch_in_low_v"],
        "latch_in_high_v": figures["latch_in_high_v"],
        "latch_in_margin_v": latch_margin(figures, dvdd),
    }


def read_hold(path):
    """Columns time, v(en), v(ramp), odiff, ldiff, prst of a hold run, by name."""
    names, table = wrdata.read(path)
    wanted = ["time", "v(en)", "v(ramp)", "odiff", "ldiff", "prst"]
    if names != wanted:
        raise ValueError(f"{path}: columns {names}, not {wanted}")
    if not numpy.all(numpy.isfinite(table)) or numpy.any(numpy.diff(table[:, 0]) < 0):
        raise ValueError(f"{path}: values not finite, or time goes backwards")
    return dict(zip(names, table.T))


def crossing(ramps, differences):
    """Ramp level at which the latch input difference first changes sign, between strobes."""
    first = numpy.sign(differences[0])
    if first == 0:
        raise ValueError("the latch inputs are balanced at the first strobe")
    crossed = numpy.flatnonzero(numpy.sign(differences) == -first)
    if not crossed.size:
        raise ValueError("the latch inputs never crossed in the window")
    index = int(crossed[0])
    low, high = differences[index - 1], differences[index]
    return index, float(ramps[index - 1] + (ramps[index] - ramps[index - 1]) * low / (low - high))


def hold_figures(columns, text, dvdd):
    """Trip of the latch input difference (ramp-referred, interpolated between strobes), the
    same for the preamp output difference, the latch input difference where the preamp
    output difference crosses zero, and the drift of the held reset plate from S1 opening
    to the strobe past the trip."""
    levels = column.read_levels(text)
    figures = column.figures(levels, dvdd)
    s1_open = extra(staircase.read_levels(text), "s1_open")
    time = columns["time"]
    moments = staircase.strobes(time, columns["v(en)"], dvdd / 2) - BEFORE
    moments = moments[moments > s1_open]
    if moments.size < 2:
        raise ValueError("fewer than two strobes after S1 opened")
    ramps = numpy.interp(moments, time, columns["v(ramp)"])
    latch = numpy.interp(moments, time, columns["ldiff"])
    output = numpy.interp(moments, time, columns["odiff"])
    index, trip = crossing(ramps, latch)
    balance, preamp_trip = crossing(ramps, output)
    share = output[balance - 1] / (output[balance - 1] - output[balance])
    offset = latch[balance - 1] + share * (latch[balance] - latch[balance - 1])
    start = s1_open + AFTER_S1
    held = numpy.interp([start, moments[index]], time, columns["prst"])
    cds = levels["vrst_v"] - levels["vsig_v"]
    found = {name: figures[name] for name in ("code", "ideal_code", "code_error_lsb", "latch_in_low_v", "latch_in_high_v")}
    found |= {
        "latch_in_margin_v": latch_margin(figures, dvdd),
        "crossing_step": index,
        "trip_mv": (trip - levels["r0_v"]) * 1e3,
        "cds_mv": cds * 1e3,
        "trip_error_mv": (trip - levels["r0_v"] - cds) * 1e3,
        "preamp_trip_mv": (preamp_trip - levels["r0_v"]) * 1e3,
        "latch_offset_mv": offset * 1e3,
        "prst_drift_mv": (held[1] - held[0]) * 1e3,
        "hold_us": (moments[index] - start) * 1e6,
    }
    return found


def compare(long, window):
    """The long hold's trip less the window's, both ramp-referred; a missing figure fails."""
    for name, figures in (("long", long), ("window", window)):
        for wanted in ("trip_mv", "trip_error_mv", "preamp_trip_mv", "prst_drift_mv"):
            extra(figures, wanted)
    difference = long["trip_mv"] - window["trip_mv"]
    return {
        "long_trip_mv": long["trip_mv"],
        "window_trip_mv": window["trip_mv"],
        "trip_difference_mv": difference,
        "trip_error_difference_mv": long["trip_error_mv"] - window["trip_error_mv"],
        "preamp_trip_difference_mv": long["preamp_trip_mv"] - window["preamp_trip_mv"],
        "long_prst_drift_mv": long["prst_drift_mv"],
        "window_prst_drift_mv": window["prst_drift_mv"],
        "within_limit": int(abs(difference) <= TRIP_AGREEMENT * 1e3),
    }


def main(argv):
    kinds = ("backtoback", "outofrange", "hold")
    if not (len(argv) == 2 and argv[1] in kinds or len(argv) == 4 and argv[1] == "compare"):
        print("usage: column_runs.py backtoback|outofrange|hold, or compare LONG WINDOW", file=sys.stderr)
        return 2
    try:
        if argv[1] == "compare":
            long, window = (staircase.read_levels((Path(folder) / "post.log").read_text()) for folder in argv[2:])
            result = compare(long, window)
        else:
            folder = Path(os.environ.get("SIGNOFF_DIR", "."))
            dvdd = float(os.environ["SIGNOFF_DVDD"])
            text = (folder / "run.log").read_text()
            if argv[1] == "backtoback":
                result = backtoback_figures(text, dvdd)
            elif argv[1] == "outofrange":
                result = outofrange_figures(text, dvdd)
            else:
                result = hold_figures(read_hold(folder / "hold.txt"), text, dvdd)
    except (OSError, KeyError, ValueError) as error:
        print(f"column_runs.py: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    if argv[1] == "compare" and not result["within_limit"]:
        print(f"column_runs.py: the trips differ by more than {TRIP_AGREEMENT * 1e3:g} mV", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
