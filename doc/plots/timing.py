"""Usage: timing.py [PNG]: the sequencer's phases over one 32-step conversion, from the RTL in Icarus.

tests/seq/seq_trace.sv runs benches/column_logic.sv and rtl/seq.sv with a latch that decides
3 ns after the strobe of step 20, and prints the levels of each clock cycle. The left panel
shows the whole conversion, the right one the strobes around the decision; each edge is
labelled with its cycle, counted from the first rising clock edge after reset.
"""

import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent.parent
WORK = ROOT / "build" / "timing"
SOURCES = ["tests/seq/seq_trace.sv", "benches/column_logic.sv", "rtl/seq.sv"]
HEADER = "cycle phi_az phi1 s1 s2 phi2 en q done ovr code"
SHOWN = ["phi_az", "phi1", "s1", "s2", "phi2", "en", "q", "done"]
LENGTH = 100 + 10 * 32 + 10
ZOOM = (296, 324)  # cycles around the strobe of step 20 (rising at 308)


def simulate():
    """The trace's lines from a fresh build of the bench."""
    WORK.mkdir(parents=True, exist_ok=True)
    program = WORK / "seq_trace.vvp"
    for argv in (["iverilog", "-g2012", "-o", str(program), "-s", "seq_trace", *SOURCES],
                 ["vvp", "-n", str(program)]):
        done = subprocess.run(argv, cwd=ROOT, capture_output=True, text=True)
        if done.returncode:
            sys.exit(f"timing.py: {argv[0]} failed: {done.stdout}{done.stderr}")
    (WORK / "trace.txt").write_text(done.stdout)
    return done.stdout.splitlines()


def read(lines):
    """{signal: [level of each cycle]}, cycles 0 to LENGTH - 1."""
    if not lines or lines[0] != HEADER:
        sys.exit(f"timing.py: the trace does not start with {HEADER!r}")
    names = HEADER.split()
    levels = {name: [] for name in names}
    for line in lines[1:]:
        if "$finish called" in line:
            continue
        words = line.split()
        if len(words) != len(names) or not all(word.isdigit() for word in words):
            sys.exit(f"timing.py: unread trace line {line!r}")
        for name, word in zip(names, words):
            levels[name].append(int(word))
    if levels["cycle"] != list(range(LENGTH)):
        sys.exit(f"timing.py: the trace does not hold cycles 0 to {LENGTH - 1} in order")
    return levels


def edges(values):
    """Cycles at which a level changes, with the new level."""
    return [(cycle, values[cycle]) for cycle in range(1, len(values)) if values[cycle] != values[cycle - 1]]


def draw(axes, levels, first, last, labelled):
    for row, name in enumerate(SHOWN):
        base = -1.6 * row
        cycles = list(range(first, last + 1))
        values = [levels[name][cycle] for cycle in range(first, last)] + [levels[name][last - 1]]
        axes.step(cycles, [base + value for value in values], where="post", lw=1.0, color="C0")
        for cycle, value in edges(levels[name]):
            if first < cycle < last and labelled(name, cycle):
                axes.annotate(str(cycle), (cycle, base + 1.05), fontsize=6, ha="center", va="bottom",
                              color="C3")
    axes.set_yticks([-1.6 * row + 0.5 for row in range(len(SHOWN))], SHOWN)
    axes.set_xlim(first, last)
    axes.set_ylim(-1.6 * (len(SHOWN) - 1) - 0.3, 1.6)
    axes.set_xlabel("clock cycle (10 ns)")
    axes.tick_params(labelsize=7)
    axes.grid(axis="x", lw=0.3)


def main():
    output = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "doc" / "timing.png"
    levels = read(simulate())
    strobes = [cycle for cycle, value in edges(levels["en"]) if value]
    figure, (whole, zoom) = plt.subplots(1, 2, figsize=(9, 4.5), dpi=100, gridspec_kw={"width_ratios": [2.3, 1]})

    # WHOLE CONVERSION
    # en is labelled at its first and last strobe only; the right panel shows the others.
    def whole_labels(name, cycle):
        return name != "en" or cycle in (strobes[0], strobes[-1])

    draw(whole, levels, 0, LENGTH, whole_labels)
    whole.axvspan(*ZOOM, color="0.9")
    whole.set_title(f"one 32-step conversion: {len(strobes)} strobes, code {levels['code'][-1]}", fontsize=8)

    # AROUND THE DECISION
    draw(zoom, levels, ZOOM[0], ZOOM[1], lambda name, cycle: True)
    zoom.set_title("strobe of step 20: done 4 cycles after en", fontsize=8)
    zoom.tick_params(labelleft=False)

    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
