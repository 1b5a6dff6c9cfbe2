"""Usage: noise_density.py FOLDER PNG [--run TEXT] [--count N]: the ramp-referred noise density of each noise bench run under FOLDER."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent / "benches"))
import noise  # noqa: E402
import wrdata  # noqa: E402

# the plotted curve's integral must give the run's in_uv within this share
AGREEMENT = 0.01
IN_UV = re.compile(r"^\s*in_uv\s*=\s*(\S+)\s*$", re.M)


def read_in_uv(path):
    if not path.is_file():
        raise ValueError(f"{path}: missing")
    values = IN_UV.findall(path.read_text())
    if len(values) != 1:
        raise ValueError(f"{path}: no single in_uv")
    try:
        value = float(values[0])
    except ValueError:
        raise ValueError(f"{path}: in_uv = {values[0]} is no number") from None
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{path}: in_uv = {values[0]} is not positive")
    return value


def read_netlist(path):
    if not path.is_file():
        raise ValueError(f"{path}: missing")
    if re.search(r"^\* core, extracted by ", path.read_text(), re.M):
        return "extracted core"
    return "schematic core"


def read_run(folder):
    """Frequency, ramp-referred density (V/rtHz), its integral (uV), the run's own in_uv, the
    temperature and the netlist of one noise bench run.

    The density is the output total that ngspice printed divided by the gain's plateau, the
    same referral as benches/noise.py's in_uv."""
    try:
        temperature, _ = noise.read_op(str(folder / "noise_op.txt"))
        path = folder / "noise_density.txt"
        names, data = wrdata.read(str(path))
        if names[0] != "frequency" or noise.SPECTRUM not in names:
            raise ValueError(f"{path}: no frequency and {noise.SPECTRUM}")
        frequency, spectrum = data[:, 0], data[:, names.index(noise.SPECTRUM)]
        noise.check_grid(str(path), list(frequency))
        if not numpy.all(numpy.isfinite(spectrum)) or numpy.any(spectrum < 0):
            raise ValueError(f"{path}: {noise.SPECTRUM} is not a positive number at every frequency")
        path = folder / "noise_gain.txt"
        names, data = wrdata.read(str(path))
        if names != ["frequency", "gain"]:
            raise ValueError(f"{path}: expected frequency and gain")
        noise.check_grid(str(path), list(data[:, 0]))
        gain = noise.plateau_gain(list(data[:, 0]), list(data[:, 1]))
    except noise.BenchError as error:
        raise ValueError(str(error)) from None
    total = noise.referred_uv(noise.integrate(list(frequency), list(spectrum)), gain)
    printed = read_in_uv(folder / "post.log")
    if abs(total - printed) > AGREEMENT * printed:
        raise ValueError(f"{folder}: the density integrates to {total:.4g} uV, "
                         f"not the run's in_uv {printed:.4g} uV")
    return {"frequency": frequency, "density": numpy.sqrt(spectrum) / gain, "total_uv": total,
            "in_uv": printed, "temperature": temperature, "netlist": read_netlist(folder / "cells.spice"),
            "name": folder.name}


def read_runs(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise ValueError(f"{folder}: no such folder")
    runs = sorted({path.parent for path in folder.rglob("noise_density.txt")})
    if not runs:
        raise ValueError(f"{folder}: holds no noise_density.txt")
    found = [read_run(run) for run in runs]
    if len({run["netlist"] for run in found}) != 1:
        raise ValueError(f"{folder}: runs of different netlists")
    return found


def corner(run):
    """'tt_temp_85.0' -> 'tt'."""
    return run["name"].split("_temp_")[0]


def plot(runs, caption, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axis = pyplot.subplots(figsize=(9, 5))
    corners = sorted({corner(run) for run in runs})
    temperatures = sorted({run["temperature"] for run in runs})
    for run in sorted(runs, key=lambda run: (corner(run), run["temperature"])):
        axis.loglog(run["frequency"], 1e9 * run["density"], linewidth=1,
                    color=f"C{corners.index(corner(run))}",
                    linestyle=("-", "--", ":", "-.")[temperatures.index(run["temperature"]) % 4],
                    label=f"{corner(run)}, {run['temperature']:g} C: {run['total_uv']:.1f} uV")
    axis.set_xlim(noise.F_LOW, noise.F_HIGH)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("ramp-referred noise density (nV/rtHz)")
    axis.grid(True, which="major", linewidth=0.3)
    axis.legend(title="integrated from 1 Hz to 1 GHz", fontsize=8, title_fontsize=8)
    axis.set_title(caption, fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(prog="noise_density.py")
    parser.add_argument("folder")
    parser.add_argument("png")
    parser.add_argument("--run", help="the command that made the runs, for the title")
    parser.add_argument("--count", type=int, help="the number of runs the folder must hold")
    args = parser.parse_args(argv[1:])
    try:
        runs = read_runs(args.folder)
        if args.count is not None and len(runs) != args.count:
            raise ValueError(f"{args.folder}: {len(runs)} runs, not {args.count}")
    except (OSError, ValueError) as error:
        print(f"noise_density.py: {error}", file=sys.stderr)
        return 1
    netlist = runs[0]["netlist"]
    caption = (f"ramp-referred noise of the comparator in amplification, a .noise estimate on the {netlist} "
               f"(benches/noise.sp)\n"
               f"output density over the ramp-to-latch-input gain's plateau (100 Hz to 10 kHz); "
               f"runs in {args.folder}" + (f"\n{args.run}" if args.run else ""))
    plot(runs, caption, args.png)
    for run in runs:
        print(f"{run['name']} = {run['total_uv']:.5g} uV (run's in_uv {run['in_uv']:.5g})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
