"""The model bench on one sample of a trip run, outside signoff: its trip split into terms.

Usage: seed.py SAMPLE_FOLDER OUT_FOLDER, where SAMPLE_FOLDER is one sample of the trip bench
as signoff sim wrote it (run.sp, cells.spice, post.log). The bench gets the sample's own kit
header and cells, so it draws the same mismatch, and the transistors' trip that it measures
must equal the trip bench's; a sample that does not is refused.
"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import staircase  # noqa: E402

AGREEMENT = 1e-4  # mV between the bench's trip and the trip bench's, for the same draw
CELLS_LINE = re.compile(r"^\.include\s+cells\.spice\s*$", re.I | re.M)
STANDARD_CELL = re.compile(r"^\* sky130_fd_sc_hd__nor2_1\n\.subckt sky130_fd_sc_hd__nor2_1 .*?^\.ends[^\n]*\n", re.I | re.M | re.S)
PARAMETER = re.compile(r"^\.param\s+{}=(\S+)\s*$", re.I | re.M)
TEMPERATURE = re.compile(r"^\.temp\s+(\S+)\s*$", re.I | re.M)


def split_sample(folder):
    """The header (everything the run's deck has before its cells) and the cells without the
    standard cell, which the model's decks take from the kit."""
    run = (folder / "run.sp").read_text()
    cells = (folder / "cells.spice").read_text()
    match = CELLS_LINE.search(run)
    if not match:
        raise ValueError(f"{folder / 'run.sp'} includes no cells.spice")
    header = run[:match.start()]
    if len(re.findall(r"^\.option\s+seed=\d+", header, re.I | re.M)) != 1:
        raise ValueError(f"{folder / 'run.sp'} sets no single seed before its cells")
    cells, count = STANDARD_CELL.subn("", cells)
    if count != 1:
        raise ValueError(f"{folder / 'cells.spice'} holds {count} copies of the standard cell, not one")
    return header, cells


def number(pattern, text, name):
    found = pattern.findall(text)
    try:
        return float(found[0]) if len(found) == 1 else None
    except ValueError:
        return None


def environment(folder, out):
    header, cells = split_sample(folder)
    dvdd = number(re.compile(PARAMETER.pattern.format("dvdd"), re.I | re.M), header, "dvdd")
    temperature = number(TEMPERATURE, header, "temp")
    if dvdd is None or temperature is None:
        raise ValueError(f"{folder / 'run.sp'} sets no single dvdd and .temp before its cells")
    out.mkdir(parents=True, exist_ok=True)
    (out / "header.spice").write_text(header)
    (out / "netlist.spice").write_text(cells)
    return {"SIGNOFF_HEADER": str(out / "header.spice"), "SIGNOFF_NETLIST": str(out / "netlist.spice"),
            "SIGNOFF_DIR": str(out), "SIGNOFF_DVDD": f"{dvdd:g}", "SIGNOFF_TEMP": f"{temperature:g}"}


def trip_bench_trip(folder):
    levels = staircase.read_levels((folder / "post.log").read_text())
    if "trip_mv" not in levels:
        raise ValueError(f"{folder / 'post.log'} gives no trip_mv")
    return levels["trip_mv"]


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    folder, out = Path(argv[1]), Path(argv[2]).resolve()
    try:
        expected = trip_bench_trip(folder)
        env = {**os.environ, **environment(folder, out)}
    except (OSError, ValueError) as error:
        print(f"seed.py: {error}", file=sys.stderr)
        return 1
    result = subprocess.run([sys.executable, str(ROOT / "model" / "bench.py")], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    (out / "bench.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        print(f"seed.py: the model bench failed: {result.stderr.strip()[-400:]}", file=sys.stderr)
        return 1
    printed = staircase.read_levels(result.stdout)
    if abs(printed.get("transistor_trip_mv", float("nan")) - expected) <= AGREEMENT:
        print(result.stdout, end="")
        print(f"trip_bench_trip_mv = {expected:.6g}")
        return 0
    print(f"seed.py: the bench drew another sample: its trip {printed.get('transistor_trip_mv')} mV, "
          f"the trip bench's {expected:.6g} mV", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
