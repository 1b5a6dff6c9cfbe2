"""The model's trip terms of each sample, by the budget's groups, as a Markdown table.

Usage: terms.py SEED_FOLDER..., each a folder that model/seed.py filled (model_params.json),
named s<seed>. Prints one row a seed (the transistors' trip, the model's, and each group at
pix 0.7 V without offset), then each group's mean and sigma over the seeds.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import summary  # noqa: E402

FOLDER = re.compile(r"^s(\d+)$")


def groups(result):
    terms = result["terms_mv"][0]
    missing = [term for names in summary.GROUPS.values() for term in names if term not in terms]
    if missing:
        raise summary.SummaryError("no term " + ", ".join(missing))
    return {group: sum(terms[name] for name in names) for group, names in summary.GROUPS.items()}


def rows(folders):
    out = []
    for folder in folders:
        match = FOLDER.match(Path(folder).name)
        if not match:
            raise summary.SummaryError(f"{folder}: not named s<seed>")
        result = summary.read_run(folder)
        if "error" in result["transistors"]:
            raise summary.SummaryError(f"{folder}: the transistors gave no trip")
        out.append((int(match[1]), result["transistors"]["trip_mv"], result["model"]["trip_mv"], groups(result)))
    if len({seed for seed, *_ in out}) != len(out):
        raise summary.SummaryError("a seed is given twice")
    return sorted(out, key=lambda row: row[0])


def table(found):
    names = list(summary.GROUPS)
    lines = ["| seed | trip, transistors | trip, model | " + " | ".join(names) + " |",
             "|---" * (3 + len(names)) + "|"]
    for seed, transistors, model, parts in found:
        lines.append(f"| {seed} | {transistors:+.2f} | {model:+.2f} | " +
                     " | ".join(f"{parts[name]:+.2f}" for name in names) + " |")
    if len(found) >= 2:
        columns = {"trip, transistors": [row[1] for row in found], "trip, model": [row[2] for row in found],
                   **{name: [row[3][name] for row in found] for name in names}}
        spreads = {name: summary.spread(values) for name, values in columns.items()}
        for key in ("mean", "sigma"):
            lines.append(f"| {key} | " + " | ".join(f"{spreads[name][key]:+.2f}" if key == "mean"
                                                    else f"{spreads[name][key]:.2f}" for name in columns) + " |")
    return "\n".join(lines)


def main(argv):
    if len(argv) < 2:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    try:
        print(table(rows(argv[1:])))
    except summary.SummaryError as error:
        print(f"terms.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
