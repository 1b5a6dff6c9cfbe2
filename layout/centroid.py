"""Centroids of the capacitor array's halves against the array's centre, from the placement that
layout/core.tcl writes (name, role, gate, plate, x, y in um, tab separated).

Usage: centroid.py TABLE. Prints each gate's and each plate's centroid offset, the ratios that
the rows rest on, and the neighbours of the reset halves; exits 2 on a table it cannot read. A
placement that breaks a rule is printed as such and does not stop the layout, so that its
extraction can be simulated.
"""
import sys
from pathlib import Path

STATIC_PLATES = {"vref"}
RESET = "rst"
# the ratios that a row rests on: conversion gain, offset rejection, pair A against pair B
RATIOS = [("sig", "ramp"), ("rst", "sig"), ("A", "B")]
SIDE = {"inap": "A", "inam": "A", "inbp": "B", "inbm": "B"}
TOLERANCE = 0.01


class TableError(Exception):
    pass


def read(text):
    cells = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        words = line.split("\t")
        if len(words) != 6:
            raise TableError(f"line {number}: {len(words)} fields, not 6")
        name, role, gate, plate = words[:4]
        try:
            x, y = float(words[4]), float(words[5])
        except ValueError:
            raise TableError(f"line {number}: position {words[4]!r}, {words[5]!r} is not a number")
        cells.append({"name": name, "role": role, "gate": gate, "plate": plate, "x": x, "y": y})
    if not cells:
        raise TableError("the table holds no half")
    return cells


def clean(value):
    """A figure rounded for print, without a negative zero."""
    return round(value, 3) + 0.0


def mean(points):
    return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))


def offsets(cells):
    """(label, dx, dy) of every gate, plate, role and side centroid from the array's centre (um)."""
    centre = mean([(cell["x"], cell["y"]) for cell in cells])
    groups = {}
    for cell in cells:
        for key in (f"gate {cell['gate']}", f"plate {cell['plate']}", f"role {cell['role']}",
                    f"side {SIDE.get(cell['gate'], '?')}"):
            groups.setdefault(key, []).append((cell["x"], cell["y"]))
    rows = []
    for key in sorted(groups):
        x, y = mean(groups[key])
        rows.append((key, clean(x - centre[0]), clean(y - centre[1])))
    return rows


def ratio_offsets(cells):
    """(first, second, dx, dy): the offset between the centroids of the two groups of each ratio."""
    found = {label.split(" ", 1)[1]: (dx, dy) for label, dx, dy in offsets(cells)
             if label.startswith(("role ", "side "))}
    rows = []
    for first, second in RATIOS:
        if first not in found or second not in found:
            raise TableError(f"no {first} or no {second} half in the table")
        rows.append((first, second, clean(found[first][0] - found[second][0]), clean(found[first][1] - found[second][1])))
    return rows


def grid(cells):
    """(column, row) of each half, from the distinct x and y positions."""
    xs = sorted({round(cell["x"], 3) for cell in cells})
    ys = sorted({round(cell["y"], 3) for cell in cells}, reverse=True)
    return {cell["name"]: (xs.index(round(cell["x"], 3)), ys.index(round(cell["y"], 3))) for cell in cells}


def reset_neighbours(cells):
    """(reset half, neighbour, its plate) for every half beside or diagonal to a reset half."""
    where = grid(cells)
    rows = []
    for cell in cells:
        if cell["role"] != RESET:
            continue
        column, row = where[cell["name"]]
        for other in cells:
            other_column, other_row = where[other["name"]]
            if other is not cell and abs(other_column - column) <= 1 and abs(other_row - row) <= 1:
                rows.append((cell["name"], other["name"], other["plate"]))
    return rows


def problems(cells):
    """Every broken rule: an off-centre gate, plate or ratio, or a reset half beside a moving plate."""
    found = [f"{label} off centre by ({dx:+.3f}, {dy:+.3f}) um" for label, dx, dy in offsets(cells)
             if label.startswith(("gate ", "plate ")) and max(abs(dx), abs(dy)) > TOLERANCE]
    found += [f"{first} against {second} off by ({dx:+.3f}, {dy:+.3f}) um" for first, second, dx, dy in ratio_offsets(cells)
              if max(abs(dx), abs(dy)) > TOLERANCE]
    found += [f"{name} beside {other} on {plate}" for name, other, plate in reset_neighbours(cells)
              if plate not in STATIC_PLATES and plate != "prst"]
    return found


def main(argv):
    if len(argv) != 2:
        print("usage: centroid.py TABLE", file=sys.stderr)
        return 2
    try:
        cells = read(Path(argv[1]).read_text())
        rows = offsets(cells)
        ratios = ratio_offsets(cells)
    except (OSError, TableError) as error:
        print(f"centroid.py: {error}", file=sys.stderr)
        return 2
    print(f"capacitor array: {len(cells)} halves, centroid offsets from the centre (um)")
    for label, dx, dy in rows:
        if label.startswith(("gate ", "plate ")):
            print(f"  {label:12s} {dx:+7.3f} {dy:+7.3f}")
    for first, second, dx, dy in ratios:
        print(f"  {first} against {second}: {dx:+7.3f} {dy:+7.3f}")
    broken = problems(cells)
    for problem in broken:
        print(f"  NOT COMMON CENTROID: {problem}")
    if not broken:
        print("  every gate, plate and ratio centred; reset halves beside static plates only")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
