"""Code error of one whole-column conversion, from the levels its run simulated."""

import math
import os
import re
import sys
from pathlib import Path

STEPS = 32
BITS = 10
NAMES = ["vrst_v", "vsig_v", "r0_v", "ramp_first_v", "ramp_last_v", "done_v", "ovr_v",
         "latch_in_min", "latch_in_max", "latch_im_min", "latch_im_max"] + [f"c{bit}_v" for bit in range(BITS)]
LINE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)", re.I)


def read_levels(text):
    """The last value printed under each wanted name. A name missing or not a number is an error."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match[1].lower() in NAMES:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                raise ValueError(f"{match[1]} is not a number: {match[2]!r}") from None
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise ValueError("the run printed no " + ", ".join(missing))
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise ValueError("not finite: " + ", ".join(bad))
    return found


def figures(levels, dvdd):
    high = dvdd / 2
    if levels["done_v"] < high:
        raise ValueError("the sequencer never finished the conversion")
    code = sum(1 << bit for bit in range(BITS) if levels[f"c{bit}_v"] > high)
    step = (levels["ramp_last_v"] - levels["ramp_first_v"]) / (STEPS - 1)
    if not 0.5e-3 < step < 3e-3:
        raise ValueError(f"the ramp step is {step * 1e3:.4g} mV, not about 1 mV")
    cds = levels["vrst_v"] - levels["vsig_v"]

    # IDEAL CODE
    # The first strobe whose ramp, counted from its parked level, has reached the pixel's
    # reset-to-signal difference.
    ideal = math.ceil((cds - (levels["ramp_first_v"] - levels["r0_v"])) / step - 1e-9)
    window_code = code if levels["ovr_v"] < high else 1023
    error = window_code - ideal
    return {
        "code": window_code,
        "ideal_code": ideal,
        "code_error_lsb": error,
        "latch_in_low_v": min(levels["latch_in_min"], levels["latch_im_min"]),
        "latch_in_high_v": max(levels["latch_in_max"], levels["latch_im_max"]),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        dvdd = float(os.environ["SIGNOFF_DVDD"])
        result = figures(read_levels((folder / "run.log").read_text()), dvdd)
    except (OSError, KeyError, ValueError) as error:
        print(f"column.py: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
