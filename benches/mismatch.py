"""Usage: mismatch.py --samples N BENCH_FOLDER CSV PNG, where BENCH_FOLDER holds the trip bench's
sample folders of one signoff sim run at one corner (build/mc/run/spec/trip)."""

import argparse
import csv
import math
import re
import statistics
import sys
from pathlib import Path

FIGURES = ("trip_mv", "shift50_mv")
OUTLIER = 4.0  # sigmas of the other samples
LINE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.I)
SEED = re.compile(r"^\.option\s+seed=(\d+)\b", re.I | re.M)
FOLDER = re.compile(r"^([a-z0-9_]+?)_sample_\d+$", re.I)


def read_sample(folder):
    """Seed and figures of one sample: the seed from the deck signoff wrote, the figures from
    the post script's output."""
    seeds = SEED.findall((folder / "run.sp").read_text())
    if len(seeds) != 1:
        raise ValueError(f"{folder / 'run.sp'} gives no single seed")
    figures = {}
    for line in (folder / "post.log").read_text().splitlines():
        match = LINE.match(line)
        if not match or match[1] not in FIGURES:
            continue
        if match[1] in figures:
            raise ValueError(f"{folder / 'post.log'} gives {match[1]} twice")
        try:
            value = float(match[2])
        except ValueError:
            raise ValueError(f"{folder / 'post.log'}: {match[1]} = {match[2]} is no number") from None
        if not math.isfinite(value):
            raise ValueError(f"{folder / 'post.log'}: {match[1]} is not finite")
        figures[match[1]] = value
    if missing := [name for name in FIGURES if name not in figures]:
        raise ValueError(f"{folder / 'post.log'} gives no {', '.join(missing)}")
    return int(seeds[0]), figures


def read_run(folder, samples):
    """Every sample of the run, by seed. A sample that gave no figures fails the whole record."""
    folders = sorted(path for path in Path(folder).glob("*_sample_*") if path.is_dir())
    if len(folders) != samples:
        raise ValueError(f"{folder} holds {len(folders)} sample folders, not {samples}")
    found = sorted((read_sample(path) for path in folders), key=lambda sample: sample[0])
    seeds = [seed for seed, _ in found]
    if len(set(seeds)) != len(seeds):
        raise ValueError(f"{folder}: two samples share a seed")
    return found


def describe(folder):
    """Corner and netlist of the run, from its sample folders: one corner by the folders' names,
    and the core extracted where the cells signoff wrote hold no preamp subcircuit."""
    folders = sorted(path for path in Path(folder).glob("*_sample_*") if path.is_dir())
    corners = {FOLDER.match(path.name)[1] for path in folders if FOLDER.match(path.name)}
    if len(corners) != 1:
        raise ValueError(f"{folder}: samples of {len(corners)} corners, not one")
    kinds = set()
    for path in folders:
        text = (path / "cells.spice").read_text().lower()
        if ".subckt core " not in text:
            raise ValueError(f"{path / 'cells.spice'} holds no core")
        kinds.add("schematic" if ".subckt preamp " in text else "extracted")
    if len(kinds) != 1:
        raise ValueError(f"{folder}: samples on both netlists")
    return corners.pop(), kinds.pop()


def summary(found, name, centre=None):
    """Mean, sigma (n - 1) and the sample farthest from the centre, or from the mean when no
    centre is given. The first such sample wins a tie."""
    values = [figures[name] for _, figures in found]
    mean, sigma = statistics.fmean(values), statistics.stdev(values)
    middle = mean if centre is None else centre
    seed, worst = max(((seed, figures[name]) for seed, figures in found), key=lambda pair: abs(pair[1] - middle))
    return {"mean": mean, "sigma": sigma, "low": mean - 3 * sigma, "high": mean + 3 * sigma, "worst": worst, "worst_seed": seed}


def outliers(found, name, limit=OUTLIER):
    """(seed, value, distance in sigmas) of each sample farther than `limit` from the mean of the
    others, in sigmas of the others. Leaving the sample out keeps it from widening its own
    yardstick. Farthest first."""
    if len(found) < 3:
        raise ValueError("an outlier needs three samples or more")
    named = []
    for index, (seed, figures) in enumerate(found):
        others = [other[name] for position, (_, other) in enumerate(found) if position != index]
        mean, sigma = statistics.fmean(others), statistics.stdev(others)
        difference = figures[name] - mean
        if sigma > 0:
            distance = difference / sigma
        else:
            distance = math.copysign(math.inf, difference) if difference else 0.0
        if abs(distance) > limit:
            named.append((seed, figures[name], distance))
    return sorted(named, key=lambda item: -abs(item[2]))


def write_table(found, path):
    with open(path, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["seed", *FIGURES])
        table.writerows([seed, *(f"{figures[name]:.6g}" for name in FIGURES)] for seed, figures in found)


def plot(found, results, path, corner, netlist):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, 2, figsize=(8, 3))
    titles = {"trip_mv": "trip point from ideal (mV)", "shift50_mv": "trip shift for 50 mV offset (mV)"}
    for axis, name in zip(axes, FIGURES):
        result = results[name]
        axis.hist([figures[name] for _, figures in found], bins=25, color="0.6", edgecolor="0.3")
        for edge in (result["low"], result["high"]):
            axis.axvline(edge, color="tab:blue", linestyle="--", linewidth=1)
        if name == "shift50_mv":
            for limit in (-2, 2):
                axis.axvline(limit, color="tab:red", linewidth=1)
        axis.set_xlabel(titles[name])
        limit = ", sigma limit 1 mV" if name == "trip_mv" else ""
        axis.set_title(f"mean {result['mean']:.3f}, sigma {result['sigma']:.3f} mV{limit}", fontsize=9)
    axes[0].set_ylabel("seeds")
    figure.suptitle(f"trip bench, {corner}, pix 0.7 V, {len(found)} seeds, {netlist} core; "
                    "dashed: mean +- 3 sigma, red: shift limit", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    pyplot.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(prog="mismatch.py")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("folder")
    parser.add_argument("table")
    parser.add_argument("plot")
    args = parser.parse_args(argv[1:])
    try:
        found = read_run(args.folder, args.samples)
        corner, netlist = describe(args.folder)
        if len(found) < 3:
            raise ValueError("a sigma and its outliers need three samples or more")
    except (OSError, ValueError) as error:
        print(f"mismatch.py: {error}", file=sys.stderr)
        return 1

    # The trip row bounds a sigma, the shift row mean +- 3 sigma about zero.
    results = {"trip_mv": summary(found, "trip_mv"), "shift50_mv": summary(found, "shift50_mv", centre=0.0)}
    write_table(found, args.table)
    plot(found, results, args.plot, corner, netlist)
    print(f"corner = {corner}")
    print(f"netlist = {netlist}")
    print(f"samples = {len(found)}")
    for name, result in results.items():
        for key, value in result.items():
            print(f"{name}_{key} = {value:.6g}" if key != "worst_seed" else f"{name}_{key} = {value}")
    for name in FIGURES:
        named = outliers(found, name)
        print(f"{name}_beyond_{OUTLIER:g}_sigma = {len(named)}")
        for seed, value, distance in named:
            print(f"outlier: {name} of seed {seed} is {value:+.4f} mV, {distance:+.2f} sigma of the others")
    print("seed trip_mv shift50_mv")
    for seed, figures in found:
        print(f"{seed} {figures['trip_mv']:+.4f} {figures['shift50_mv']:+.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
