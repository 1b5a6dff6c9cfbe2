"""Checks the wire loads typed into a deck against the drawn core's extracted netlist.

A load is a capacitor named cw<copy>_<net>, where <net> is the extracted net's name (outp,
cmc, xcmfb_s1, ...) and <copy> tells the deck's copies of the core apart. Its value must lie
within TOLERANCE of the net's extracted total, the sum of every extracted capacitor on it,
and each copy must load every extracted net that the deck does not drive from a source.

    python3 benches/wireloads.py benches/loops.sp build/extracted/core.spice
"""
import re
import sys
from collections import defaultdict

TOLERANCE = 0.2

# Supplies, and the core's ports that the loop bench drives from ideal sources.
DRIVEN = {"avdd", "vss", "pix", "ramp", "vref", "phi_az", "phi_az_b", "phi1", "phi1_b",
          "s1", "s1_b", "s2", "s2_b", "sh", "sh_b"}

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnum])?f?$", re.I)
LOAD = re.compile(r"^cw([a-z0-9]+)_([a-z0-9_]+)$", re.I)


class CheckError(Exception):
    pass


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise CheckError(f"{where}: {text!r} is not a capacitance")
    number = float(match[1])
    suffix = (match[2] or "").lower()
    if suffix == "meg":
        raise CheckError(f"{where}: {text!r} is not a capacitance")
    return number * SCALE.get(suffix, 1.0)


def read(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise CheckError(f"{path}: {error.strerror}") from None


def extracted_totals(path):
    """Total capacitance of each net of the extracted core, from its capacitor lines."""
    totals = defaultdict(float)
    inside = False
    for number, line in enumerate(read(path), 1):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = True
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("c"):
            if len(words) < 4:
                raise CheckError(f"{path}:{number}: capacitor line with {len(words)} fields")
            farads = value(words[3], f"{path}:{number}")
            for net in {words[1].lower(), words[2].lower()}:
                totals[net] += farads
    if not totals:
        raise CheckError(f"{path}: no extracted capacitor")
    return dict(totals)


def deck_loads(path):
    """The deck's wire loads as {copy: {net: farads}}."""
    loads = defaultdict(dict)
    for number, line in enumerate(read(path), 1):
        words = line.split()
        if not words:
            continue
        match = LOAD.match(words[0])
        if not match:
            continue
        if len(words) != 4:
            raise CheckError(f"{path}:{number}: {words[0]} must be 'name node node value'")
        copy, net = match[1].lower(), match[2].lower()
        if net in loads[copy]:
            raise CheckError(f"{path}:{number}: a second load on {net} in copy {copy}")
        loads[copy][net] = value(words[3], f"{path}:{number}")
    if not loads:
        raise CheckError(f"{path}: no wire load named cw<copy>_<net>")
    return dict(loads)


def compare(loads, totals):
    """Messages for every load out of tolerance, unknown or missing."""
    wanted = sorted(net for net in totals if net not in DRIVEN)
    problems = []
    for copy in sorted(loads):
        for net, farads in sorted(loads[copy].items()):
            if net not in totals:
                problems.append(f"copy {copy}: {net} is not a net of the extraction")
            elif abs(farads / totals[net] - 1) > TOLERANCE:
                problems.append(f"copy {copy}: {net} loaded with {farads * 1e15:.2f} fF, "
                                f"extracted {totals[net] * 1e15:.2f} fF")
        for net in wanted:
            if net not in loads[copy]:
                problems.append(f"copy {copy}: {net} has no load (extracted {totals[net] * 1e15:.2f} fF)")
    return problems


def main(argv):
    if len(argv) != 3:
        print("usage: wireloads.py DECK EXTRACTED", file=sys.stderr)
        return 2
    try:
        loads = deck_loads(argv[1])
        totals = extracted_totals(argv[2])
    except CheckError as error:
        print(f"wireloads.py: {error}", file=sys.stderr)
        return 2
    problems = compare(loads, totals)
    for message in problems:
        print(f"wireloads.py: {message}", file=sys.stderr)
    count = sum(len(nets) for nets in loads.values())
    print(f"{count} wire loads in {len(loads)} copies checked, {len(problems)} out of tolerance or missing")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
