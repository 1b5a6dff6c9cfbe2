"""The sampler's capacitor units as each sample of a trip run drew them, and the trip that the
signal-to-ramp ratio alone gives.

Usage: units.py [--seeds N] BENCH_FOLDER CSV, where BENCH_FOLDER holds the trip bench's sample
folders of one signoff sim run (run.sp, cells.spice, post.log). For each sample the run's own
deck is loaded with no analysis, so the kit draws every unit as in the run, and ngspice prints
each unit's capacitance. A drawn plate may be several capacitors in parallel (the core's
array draws each 400 fF unit as two halves); each plate is the sum of its capacitors. The
ratio term is (Csig / Cramp - 1) times the run's 1 V signal, ramp-referred. With --seeds,
seeds 1 to N are drawn from the run's nominal deck, mismatch switched on and the seed set
as signoff sets them for a sample, with no trip beside them.
"""

import csv
import math
import re
import statistics
import subprocess
import sys
from pathlib import Path

GATES = ("inap", "inam", "inbp", "inbm")
SIGNAL = 1.0  # V, vrst - vsig of the trip bench's first conversion
PRINTED = re.compile(r"^@(c\.[a-z0-9_.]+)\[capacitance\]\s*=\s*(\S+)\s*$", re.I | re.M)
SEED = re.compile(r"^\.option\s+seed=(\d+)\b", re.I | re.M)
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
SWITCH = re.compile(r"^\.param MC_MM_SWITCH=0\s*$", re.M)
BLOCKS = [(1, 10), (11, 30), (1, 30), (31, 60), (1, 200)]


def units(cells):
    """{instance path: (gate, plate)} of every MIM unit on a gate, from the cells signoff wrote:
    inside the extracted core, or inside the sampler of the schematic."""
    text = cells.lower()
    extracted = ".subckt preamp " not in text
    cell, path = ("core", "xdut.xcore") if extracted else ("sampler", "xdut.xcore.xsampler")
    body = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.M | re.S)
    if not body:
        raise ValueError(f"the cells hold no {cell} subcircuit")
    found = {}
    for line in body[0].splitlines():
        words = line.split()
        if len(words) > 3 and words[3] == "sky130_fd_pr__cap_mim_m3_1":
            nets = [net.removeprefix("xsampler_") for net in words[1:3]]
            gate = [net for net in nets if net in GATES]
            if len(gate) == 1:
                plate = nets[1] if nets[0] == gate[0] else nets[0]
                found[f"c.{path}.{words[0]}.c1"] = (gate[0], plate)
    roles = sorted(found.values())
    parts = roles.count(("inam", "psig"))
    if parts < 1 or roles.count(("inam", "ramp")) != parts or len(found) != 8 * parts:
        raise ValueError(f"the {cell} has not eight units of equal parts with one signal and one ramp unit on inam")
    return found


def dump_deck(run, paths):
    """The run's deck with its analysis replaced by a print of each unit."""
    head, control, rest = run.partition(".control")
    _, end, tail = rest.partition(".endc")
    if not control or not end:
        raise ValueError("run.sp has no control block")
    prints = "\n".join(f"print @{path}[capacitance]" for path in paths)
    return f"{head}.control\n{prints}\n.endc{tail}"


def read_dump(log, paths):
    values = {name.lower(): value for name, value in PRINTED.findall(log)}
    try:
        found = {path: float(values[path.lower()]) for path in paths}
    except KeyError as error:
        raise ValueError(f"ngspice printed no {error.args[0]}") from None
    except ValueError:
        raise ValueError("ngspice printed a capacitance that is no number") from None
    if not all(math.isfinite(value) and value > 0 for value in found.values()):
        raise ValueError("a unit's capacitance is not a positive number")
    return found


def ratio_term(found, roles):
    """(Csig / Cramp - 1) x the signal, in mV, each plate the sum of its capacitors."""
    by_role = {}
    for path, role in roles.items():
        by_role[role] = by_role.get(role, 0.0) + found[path]
    return (by_role[("inam", "psig")] / by_role[("inam", "ramp")] - 1) * SIGNAL * 1e3


def drawn(run, cells, scratch):
    """The ratio term of the sample that this deck draws."""
    roles = units(cells)
    scratch.mkdir(parents=True, exist_ok=True)
    (scratch / "cells.spice").write_text(cells)
    (scratch / ".spiceinit").write_text(SPICEINIT)
    (scratch / "units.sp").write_text(dump_deck(run, roles))
    result = subprocess.run(["ngspice", "-b", "units.sp"], cwd=scratch, capture_output=True, text=True, timeout=600)
    return ratio_term(read_dump(result.stdout, roles), roles)


def sample(folder, scratch):
    run = (folder / "run.sp").read_text()
    seeds = SEED.findall(run)
    if len(seeds) != 1:
        raise ValueError(f"{folder / 'run.sp'} gives no single seed")
    trips = re.findall(r"^trip_mv = (\S+)$", (folder / "post.log").read_text(), re.M)
    if len(trips) != 1:
        raise ValueError(f"{folder / 'post.log'} gives no single trip_mv")
    return int(seeds[0]), float(trips[0]), drawn(run, (folder / "cells.spice").read_text(), scratch)


def seeded(run, seed):
    """The nominal deck as signoff writes a sample's: mismatch on, the seed set."""
    run, switches = SWITCH.subn(".param MC_MM_SWITCH=1", run)
    run, seeds = re.subn(r"^(\.option\s+seed=)\d+", rf"\g<1>{seed}", run, flags=re.I | re.M)
    if not switches or seeds != 1:
        raise ValueError("the nominal deck has no MC_MM_SWITCH=0 or no single seed option")
    return run


def draws(folder, count, table):
    """Seeds 1 to count from the run's one nominal folder: seed and ratio term."""
    nominal = [path for path in folder.iterdir() if path.is_dir() and "_sample_" not in path.name]
    if len(nominal) != 1:
        raise ValueError(f"{folder} holds {len(nominal)} nominal folders, not one")
    run, cells = (nominal[0] / "run.sp").read_text(), (nominal[0] / "cells.spice").read_text()
    return [(seed, drawn(seeded(run, seed), cells, table.parent / "units" / f"seed_{seed}"))
            for seed in range(1, count + 1)]


def block_sigmas(rows):
    """Sigma of the ratio term over each block of seeds that the rows cover."""
    ratio = dict(rows)
    out = {}
    for first, last in BLOCKS:
        values = [ratio[seed] for seed in range(first, last + 1) if seed in ratio]
        if len(values) == last - first + 1:
            out[f"ratio_sigma_seeds_{first}_to_{last}_mv"] = statistics.stdev(values)
    return out


def main(argv):
    if len(argv) == 5 and argv[1] == "--seeds":
        return main_draws(Path(argv[3]), int(argv[2]), Path(argv[4]))
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    folder, table = Path(argv[1]), Path(argv[2])
    try:
        folders = sorted(path for path in folder.glob("*_sample_*") if path.is_dir())
        if len(folders) < 3:
            raise ValueError(f"{folder} holds fewer than three samples")
        rows = sorted(sample(path, table.parent / "units" / path.name) for path in folders)
    except (OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"units.py: {error}", file=sys.stderr)
        return 1
    with open(table, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["seed", "trip_mv", "ratio_mv", "rest_mv"])
        writer.writerows([seed, f"{trip:.6g}", f"{ratio:.6g}", f"{trip - ratio:.6g}"] for seed, trip, ratio in rows)
    trips, ratios = [row[1] for row in rows], [row[2] for row in rows]
    rests = [trip - ratio for trip, ratio in zip(trips, ratios)]
    print(f"samples = {len(rows)}")
    print(f"trip_sigma_mv = {statistics.stdev(trips):.4g}")
    print(f"ratio_sigma_mv = {statistics.stdev(ratios):.4g}")
    print(f"rest_sigma_mv = {statistics.stdev(rests):.4g}")
    print(f"ratio_trip_correlation = {statistics.correlation(ratios, trips):.4g}")
    for name, value in block_sigmas([(row[0], row[2]) for row in rows]).items():
        print(f"{name} = {value:.4g}")
    return 0


def main_draws(folder, count, table):
    try:
        if count < 3:
            raise ValueError("a sigma needs three seeds or more")
        rows = draws(folder, count, table)
    except (OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"units.py: {error}", file=sys.stderr)
        return 1
    with open(table, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["seed", "ratio_mv"])
        writer.writerows([seed, f"{ratio:.6g}"] for seed, ratio in rows)
    print(f"samples = {len(rows)}")
    print(f"ratio_sigma_mv = {statistics.stdev(ratio for _, ratio in rows):.4g}")
    for name, value in block_sigmas(rows).items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
