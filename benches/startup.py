"""Settling time of the start-up run of benches/startup.sp.

Settled: the AVDD current within 5 % and the output common mode within 20 mV of
their values at the end of the run (mean of its last 5 %). settle_us is the last
time either is outside its band, counted from the start of the supply ramp.
A signal still outside its band in the second half of the run has no settled
value to judge against: the run length is printed and the script fails.
"""
import os
import sys

import numpy as np

import wrdata

CURRENT_BAND = 0.05
VOLTAGE_BAND = 0.020
FINAL_WINDOW = 0.05


class InputError(Exception):
    pass


def read_table(path):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames) by name."""
    try:
        names, data = wrdata.read(path)
    except ValueError as error:
        raise InputError(str(error)) from None
    if not np.all(np.isfinite(data)):
        raise InputError(f"{path}: values not finite")
    columns = dict(zip(names, data.T))
    for name in ("time", "iavdd", "vcm"):
        if name not in columns:
            raise InputError(f"{path}: no column {name}")
    if columns["time"][0] != 0 or np.any(np.diff(columns["time"]) <= 0):
        raise InputError(f"{path}: time does not start at 0 and rise")
    return columns


def final_value(time, signal):
    """Mean over the last 5 % of the run."""
    return float(np.mean(signal[time >= time[-1] * (1 - FINAL_WINDOW)]))


def last_exit(time, signal, final, band):
    """Time the signal enters its band for the last time (0 if never outside)."""
    outside = np.abs(signal - final) > band
    if not np.any(outside):
        return 0.0
    k = int(np.nonzero(outside)[0][-1])
    if k == len(time) - 1:
        return float(time[-1])
    # interpolate to the band edge between the last sample outside and the next
    edge = final + np.sign(signal[k] - final) * band
    t = (signal[k] - edge) / (signal[k] - signal[k + 1])
    return float(time[k] + t * (time[k + 1] - time[k]))


def settle(columns):
    time = columns["time"]
    current = columns["iavdd"]
    common = columns["vcm"]
    current_final = final_value(time, current)
    common_final = final_value(time, common)
    if current_final <= 0:
        raise InputError(f"settled AVDD current {current_final:.3g} A is not positive")
    current_time = last_exit(time, current, current_final, CURRENT_BAND * current_final)
    common_time = last_exit(time, common, common_final, VOLTAGE_BAND)
    return {
        "settle_us": max(current_time, common_time) * 1e6,
        "current_settle_us": current_time * 1e6,
        "cm_settle_us": common_time * 1e6,
        "iavdd_ua": current_final * 1e6,
        "vcm_v": common_final,
        "run_us": time[-1] * 1e6,
    }


def main(folder):
    result = settle(read_table(os.path.join(folder, "startup.txt")))
    settled = result["settle_us"] <= result["run_us"] / 2
    if not settled:
        result["settle_us"] = result["run_us"]
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    if not settled:
        print("startup.py: not settled in the first half of the run", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    where = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        sys.exit(main(where))
    except InputError as error:
        print(f"startup.py: {error}", file=sys.stderr)
        sys.exit(2)
