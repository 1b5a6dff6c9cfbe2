"""Loop gain of the CMFB and auto-zero loops from the two injections of benches/loops.sp.

Run 1 puts 1 V in series at the break, run 2 puts 1 A into the driving side x.
With vx, vy the voltages on the driving and the driven side and ip the current
of the series source (from y through the source into x):
  voltage return ratio  Tv = -vx / vy
  current return ratio  Ti = ix / iy,  iy = -ip,  ix = 1 + ip
  loop gain             T  = (Tv Ti - 1) / (Tv + Ti + 2)
which is exact for a bilateral break (Middlebrook, Tian). T is +A0 at DC for
negative feedback, and the phase margin is 180 deg plus the phase of T where
|T| crosses 1; the worst crossing counts.
"""
import math
import os
import sys

import numpy as np

import wrdata

LOOPS = ("cmfb", "az")
QUANTITIES = ("vx", "vy", "ip")


class InputError(Exception):
    pass


def read_table(path):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames): complex vectors as name re, name im."""
    try:
        names, data = wrdata.read(path)
    except ValueError as error:
        raise InputError(str(error)) from None
    if names[0] != "frequency":
        raise InputError(f"{path}: first column is {names[0]!r}, not frequency")
    if not np.all(np.isfinite(data)):
        raise InputError(f"{path}: values not finite")
    frequency = data[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise InputError(f"{path}: frequency not positive and rising")
    vectors = {}
    column = 1
    while column < len(names):
        name = names[column]
        if column + 1 >= len(names) or names[column + 1] != name:
            raise InputError(f"{path}: vector {name} is not complex")
        vectors[name] = data[:, column] + 1j * data[:, column + 1]
        column += 2
    return frequency, vectors


def loop_gain(vx, vy, ip):
    """Tian's loop gain from run 1's vx, vy and run 2's ip, unit injections."""
    if np.any(vy == 0) or np.any(ip == 0):
        raise InputError("zero response at the break")
    tv = -vx / vy
    ti = (1 + ip) / (-ip)
    return (tv * ti - 1) / (tv + ti + 2)


def crossings(frequency, gain):
    """Unity-gain crossings of T as (frequency, phase margin in deg), log-interpolated."""
    magnitude = np.log(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    found = []
    for k in range(len(frequency) - 1):
        if (magnitude[k] >= 0) != (magnitude[k + 1] >= 0):
            t = magnitude[k] / (magnitude[k] - magnitude[k + 1])
            log_f = math.log(frequency[k]) + t * math.log(frequency[k + 1] / frequency[k])
            found.append((math.exp(log_f), 180 + phase[k] + t * (phase[k + 1] - phase[k])))
    return found


def figures(frequency, gain):
    """DC gain, worst phase margin and its unity-gain frequency of one loop."""
    dc_phase = math.degrees(np.angle(gain[0]))
    if abs(dc_phase) > 90:
        raise InputError(f"loop gain has phase {dc_phase:.0f} deg at the lowest frequency: positive feedback or a swapped break")
    if abs(gain[0]) <= 1:
        raise InputError(f"loop gain {abs(gain[0]):.3g} at the lowest frequency: no unity crossing")
    found = crossings(frequency, gain)
    if not found:
        raise InputError("loop gain never crosses unity in the sweep")
    ugf, margin = min(found, key=lambda item: item[1])
    return {
        "dc_gain_db": 20 * math.log10(abs(gain[0])),
        "ugf_mhz": ugf / 1e6,
        "pm_deg": margin,
        "crossings": len(found),
    }


def main(folder):
    f_v, voltage_run = read_table(os.path.join(folder, "loops_vinj.txt"))
    f_i, current_run = read_table(os.path.join(folder, "loops_iinj.txt"))
    if len(f_v) != len(f_i) or not np.allclose(f_v, f_i, rtol=1e-9):
        raise InputError("the two injection runs have different frequencies")
    failed = []
    for loop in LOOPS:
        try:
            for quantity in QUANTITIES:
                for run in (voltage_run, current_run):
                    if f"{loop}_{quantity}" not in run:
                        raise InputError(f"{loop}_{quantity} missing")
            gain = loop_gain(voltage_run[f"{loop}_vx"], voltage_run[f"{loop}_vy"], current_run[f"{loop}_ip"])
            result = figures(f_v, gain)
        except InputError as error:
            failed.append(f"{loop}: {error}")
            continue
        for name, value in result.items():
            print(f"{loop}_{name} = {value:.6g}")
    for message in failed:
        print(f"loops.py: {message}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    where = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        sys.exit(main(where))
    except InputError as error:
        print(f"loops.py: {error}", file=sys.stderr)
        sys.exit(2)
