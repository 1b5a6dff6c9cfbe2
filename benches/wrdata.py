"""Tables that ngspice's wrdata writes with wr_singlescale and wr_vecnames."""

import os

import numpy


def read(path):
    """The header's vector names, and a float array with one column for each name. A missing
    file, fewer than two rows, a row of another length or a word that is no number fails."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: fewer than two data rows")
    names = lines[0]
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise ValueError(f"{path}:{number}: {len(row)} values under {len(names)} names")
    try:
        data = numpy.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    return names, data
