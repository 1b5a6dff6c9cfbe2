"""One sample of a trip run again, with the latch inputs and the core's floating nodes saved.

Usage: probe.py SAMPLE_FOLDER OUT_FOLDER, where SAMPLE_FOLDER is one sample of the trip bench as
signoff sim wrote it (run.sp, cells.spice, post.log). The deck is the sample's own, so it
draws the same mismatch; only what it saves changes, and its trip must equal the trip
bench's. Prints, for each of the three conversions, the latch inputs' difference and their
mean less vcm2 as auto-zero begins and 1 ns before it ends, and at the strobe before the trip.
"""

import re
import shutil
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import staircase  # noqa: E402
import wrdata  # noqa: E402
from model import bench, deck  # noqa: E402

AGREEMENT = 1e-4  # mV
AZ_END = 400e-9  # phi_az falls this long into each conversion
SAVE = re.compile(r"^save v\(pix\) v\(ramp\) v\(q\) v\(en\)\s*$", re.M)
WRITE = re.compile(r"^wrdata strobes\.txt v\(en\) v\(q\) v\(ramp\)\s*$", re.M)


def nodes(extracted):
    return {"latchp": deck.LATCH["latchp"], "latchm": deck.LATCH["latchm"], "vcm2": "xdut.vcm2",
            **deck.OUTPUTS, **deck.GATES, "prst": deck.inner("xdut.xcore.xsampler.prst", extracted)}


def probe_deck(text, names):
    """The trip deck with the probed nodes saved and written beside the strobes."""
    probed = " ".join(f"v({node})" for node in names.values())
    text, saves = SAVE.subn(f"save v(pix) v(ramp) v(q) v(en) {probed}", text)
    text, writes = WRITE.subn(f"wrdata strobes.txt v(en) v(q) v(ramp)\nwrdata probe.txt {probed}", text)
    if saves != 1 or writes != 1:
        raise ValueError("run.sp is not the trip deck: its save or wrdata line is missing")
    return text


def read_probe(path, names):
    columns, table = wrdata.read(path)
    if columns != ["time", *(f"v({node})" for node in names.values())]:
        raise ValueError(f"{path}: columns are not time and the probed nodes")
    if not numpy.all(numpy.isfinite(table)) or numpy.any(numpy.diff(table[:, 0]) < 0):
        raise ValueError(f"{path}: values not finite or time not rising")
    return {name: table[:, index + 1] for index, name in enumerate(names)} | {"time": table[:, 0]}


def latch_state(probe, moment):
    """Difference of the latch inputs and their mean less vcm2 (V) at a moment."""
    if not probe["time"][0] <= moment <= probe["time"][-1]:
        raise ValueError(f"no probe at {moment * 1e9:.1f} ns")
    at = {name: float(numpy.interp(moment, probe["time"], values)) for name, values in probe.items()}
    return at["latchp"] - at["latchm"], (at["latchp"] + at["latchm"]) / 2 - at["vcm2"]


def figures(probe, strobes, levels, threshold):
    """Latch inputs at each conversion's auto-zero start and end and at its last strobe before
    the trip, in mV, with the trip of each conversion."""
    tconv = staircase.level(levels, "tconv_ns") * 1e-9
    out = {}
    for number in range(3):
        start = number * tconv
        found, ideal = staircase.conversion(strobes, levels, threshold, number, tconv)
        out[f"trip_{number}_mv"] = (staircase.trip(found) - ideal) * 1e3
        last_low = max(moment for _, high, moment in found if not high)
        moments = {"az_start": start + 1e-9 if number else probe["time"][0], "az_end": start + AZ_END - 1e-9,
                   "before_trip": last_low - 1e-9}
        for name, moment in moments.items():
            difference, common = latch_state(probe, moment)
            out[f"latch_diff_{name}_{number}_mv"] = difference * 1e3
            out[f"latch_cm_{name}_{number}_mv"] = common * 1e3
    return out


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    folder, out = Path(argv[1]), Path(argv[2]).resolve()
    try:
        expected = staircase.read_levels((folder / "post.log").read_text())["trip_mv"]
        cells = (folder / "cells.spice").read_text()
        names = nodes(".subckt preamp " not in cells.lower())
        text = probe_deck((folder / "run.sp").read_text(), names)
        dvdd = float(re.search(r"^\.param dvdd=(\S+)", text, re.M)[1])
        out.mkdir(parents=True, exist_ok=True)
        shutil.copy(folder / "cells.spice", out / "cells.spice")
        log = bench.run_ngspice(out, "probe", text)
        strobes = staircase.read_strobes(out / "strobes.txt")
        result = figures(read_probe(out / "probe.txt", names), strobes, staircase.read_levels(log), dvdd / 2)
    except (OSError, KeyError, TypeError, ValueError, bench.BenchError) as error:
        print(f"probe.py: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    if abs(result["trip_0_mv"] - expected) > AGREEMENT:
        print(f"probe.py: the deck drew another sample: trip {result['trip_0_mv']:.6g} mV, the trip bench's "
              f"{expected:.6g} mV", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
