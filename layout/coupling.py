"""Wiring capacitance onto the core's floating nodes, from its extracted netlist: the systematic
trip that it gives, ramp-referred, at a signal of 0 V and of 1 V, and the layout budgets.

Usage: coupling.py NETLIST [PENDING] [--decide RUN ...]. PENDING defaults to signoff/pending;
each RUN is a folder of a `decide` run, whose static trip is printed beside the prediction at
its signal. Exits 1 on a missed budget that PENDING does not list as coupling-BUDGET, and 2 on
a netlist or run that it cannot read.
"""
import argparse
import re
import sys
from pathlib import Path

# NETS
# Each role is found under the first of its names that the netlist has. Extraction names a
# net inside a cell x1/n as x1_n.
NAMES = {
    "inap": ["inap"], "inam": ["inam"], "inbp": ["inbp"], "inbm": ["inbm"],
    "prst": ["xsampler_prst", "xsampler.prst", "prst"],
    "psig": ["xsampler_psig", "xsampler.psig", "psig"],
    "pix": ["pix"], "ramp": ["ramp"], "outp": ["outp"], "outm": ["outm"], "vref": ["vref"],
}
PHASES = ["phi_az", "phi1", "s1", "s2", "sh"]
for phase in PHASES:
    NAMES[phase] = [phase]
    NAMES[phase + "_b"] = [phase + "_b"]
GATES = ["inap", "inam", "inbp", "inbm"]
FLOATING = GATES + ["prst"]
PARTNERS = [("inap", "inbp"), ("inam", "inbm")]
OUTPUTS = ["outp", "outm"]

# Nets that are back at their auto-zero level at the trip (supplies, biases, the preamplifier's and
# CMFB's inner nodes and the outputs, which sit at their trip condition as they did in auto-zero)
# carry no charge onto a floating node. A net that is neither these nor an aggressor below fails
# the report, so that no coupling goes uncounted.
STATIC = {"vss", "avdd", "vref", "vbn", "vbnc", "vbc", "vbp", "vbpc", "vocm", "cmc", "iref", "outp", "outm"}
STATIC_PREFIXES = ("xpreamp_", "xcmfb_", "xpreamp.", "xcmfb.")

# TRIP SENSITIVITY
# Charge dQ on a node moves the ramp-referred trip by SIGN * dQ / SENSITIVITY. A gate with 2 Cu to
# AC ground (838 fF) and the ramp's Cu (400 fF) gives dQ / 400 fF. Gate B- keeps only 448 fF to AC
# ground once S1 has opened and left the reset plate floating, so charge that reaches it after
# that acts on 838 * 400 / 448 = 214 fF; the held reset plate gives dQ / 219 fF, and charge on it
# before S1 opens goes to the pixel. The trip holds (A- - A+) = (B- - B+).
CU = 400.0
SENSITIVITY = {"inap": (CU, CU), "inam": (CU, CU), "inbp": (CU, CU), "inbm": (CU, 214.0), "prst": (None, 219.0)}
SIGN = {"inap": 1, "inam": -1, "inbp": -1, "inbm": 1, "prst": 1}

# SWINGS
# Each aggressor's moves between the end of auto-zero (the gates start floating) and the trip:
# (arrival, volts per volt of signal, volts), arrival "before" or "after" S1 opens. The signal is
# vrst - vsig; at the trip the ramp has risen by it, the pixel and the signal plate have fallen
# by it. AVDD 3.3 V, no pixel offset. A switch's own phase counts only with the swing left after
# the switch lets go of its node (LEFT): the phase edges take 0.1 to 0.8 ns (schematic, tt), far
# less than the time in which charge could leave through the opening switch (some 20 ns for a
# gate in auto-zero, about 1 ns for the reset plate through S1), so the whole edge counts.
AVDD = 3.3
LEFT = {"phi_az": 1.0, "s1": 1.0}
EVENTS = {
    "pix": [("after", -1.0, 0.0)],
    "psig": [("after", -1.0, 0.0)],
    "ramp": [("after", 1.0, 0.0)],
    "phi_az": [("before", 0.0, -AVDD * LEFT["phi_az"])],
    "phi_az_b": [("before", 0.0, AVDD * LEFT["phi_az"])],
    "phi1": [("before", 0.0, -AVDD)],
    "phi1_b": [("before", 0.0, AVDD)],
    "s1": [("before", 0.0, AVDD), ("after", 0.0, -AVDD * LEFT["s1"])],
    "s1_b": [("before", 0.0, -AVDD), ("after", 0.0, AVDD * LEFT["s1"])],
    "s2": [("after", 0.0, AVDD)],
    "s2_b": [("after", 0.0, -AVDD)],
    "sh": [("before", 0.0, AVDD), ("after", 0.0, -AVDD)],
    "sh_b": [("before", 0.0, -AVDD), ("after", 0.0, AVDD)],
}
AGGRESSORS = list(EVENTS)

# AUTO-ZERO RELEASE THROUGH THE OUTPUTS
# Phase charge that lands on an output before its auto-zero switches let go is passed on to the
# two gates on that output: outp's gates (inam, inbp) and outm's (inap, inbm) act on the trip with
# opposite signs. BEFORE is the part of each edge that has passed when the switches let go (the
# NMOS halves open last, when phi_az has fallen 0.4 V and phi_az_b risen 2.0 V: schematic, tt);
# SHARED is the part of that charge that the output passes to its gates before they float. SHARED
# is fitted: deleting the phase-to-output couplings of the previous layout's extraction moved
# decide's static trip at pix 1.7 V by +0.25 mV.
BEFORE = {"phi_az": 0.12, "phi_az_b": 0.60}
SHARED = 0.21
OUTPUT_SWING = {"phi_az": -AVDD * BEFORE["phi_az"] * SHARED, "phi_az_b": AVDD * BEFORE["phi_az_b"] * SHARED}
OUTPUT_SIGN = {"outp": -1, "outm": 1}
# nets whose charges are meant to cancel, judged together in the diagnostics
GROUPS = [("pix",), ("psig", "ramp"), ("phi_az", "phi_az_b"), ("phi1", "phi1_b"), ("s1", "s1_b"),
          ("s2", "s2_b"), ("sh", "sh_b")]
SIGNALS = (0.0, 1.0)

# BUDGETS
# The summed trip is the core's share of the static trip's +-0.25 mV. A diagnostic is one group of
# nets onto one node or one pair of partner gates; at its limit it uses a quarter of the sum.
TRIP_MAX = 0.12
SHARE = TRIP_MAX / 4
# Gates of pair A and pair B whose whole capacitances differ by dC leave dC / 920 fF of the pixel
# offset uncancelled, so 1.8 fF is 0.1 mV at 50 mV; gate to gate inside a pair scales that pair's
# differential divider, 2 dC / 838 fF, so 0.8 fF is 0.1 mV at 50 mV.
GATE_TOTALS_DIFF = 1.8
GATE_PAIRS_DIFF = 0.8
OUTPUT_MAX = 10.0
# A deliberate, shielded pix line onto gate B+ cancels S1's own pix coupling onto the reset
# plate: 0.087 fF acting on 219 fF against about 0.16 fF acting on 400 fF.
COMPENSATIONS = [("pix", "prst", "inbp")]

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
VALUE = re.compile(r"^(?:c=)?([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkg])?[a-z]*$", re.I)


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Lines with their '+' continuations joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def farads(word):
    match = VALUE.match(word)
    if not match:
        raise NetlistError(f"capacitance {word!r} is not a number")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def capacitances(text):
    """Capacitance in fF between each unordered pair of nets, from the netlist's C elements."""
    pairs = {}
    count = 0
    for line in logical_lines(text):
        words = line.split()
        if words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise NetlistError(f"capacitor line too short: {line!r}")
        first, second = words[1].lower(), words[2].lower()
        value = farads(words[3]) * 1e15
        count += 1
        if first != second:
            key = frozenset((first, second))
            pairs[key] = pairs.get(key, 0.0) + value
    if count == 0:
        raise NetlistError("the netlist has no capacitor")
    return pairs


def resolve(pairs):
    """Role -> net name in the netlist. Every role must be present."""
    nets = set().union(*pairs) if pairs else set()
    found = {}
    for role, names in NAMES.items():
        hits = [name for name in names if name in nets]
        if not hits:
            raise NetlistError(f"no net for {role} (looked for {', '.join(names)})")
        found[role] = hits[0]
    return found


class Core:
    """The couplings onto the floating nodes, by role."""

    def __init__(self, pairs):
        self.pairs = pairs
        self.net = resolve(pairs)
        roles = {name: role for role, name in self.net.items()}
        for node in FLOATING:
            for key in pairs:
                if self.net[node] not in key:
                    continue
                other = next(iter(key - {self.net[node]}))
                role = roles.get(other, other)
                if role in FLOATING or role in AGGRESSORS or role in STATIC or role.startswith(STATIC_PREFIXES):
                    continue
                raise NetlistError(f"{other} couples onto {node} and its swing is not known")

    def c(self, first, second):
        return self.pairs.get(frozenset((self.net[first], self.net[second])), 0.0)

    def total(self, role):
        return sum(value for key, value in self.pairs.items() if self.net[role] in key)


def term(c, aggressor, node, signal):
    """Trip shift (mV) from c fF between an aggressor and a floating node (or an output, for the
    auto-zero phases), at a signal (V)."""
    if node in OUTPUT_SIGN:
        return OUTPUT_SIGN[node] * c * OUTPUT_SWING.get(aggressor, 0.0) / CU * 1e3
    before, after = SENSITIVITY[node]
    shift = 0.0
    for arrival, per_volt, volts in EVENTS[aggressor]:
        sensitivity = before if arrival == "before" else after
        if sensitivity is not None:
            shift += c * (per_volt * signal + volts) / sensitivity
    return SIGN[node] * shift * 1e3


def terms(core, signal):
    """{(aggressor, node): mV} for every aggressor onto every floating node, and for the
    auto-zero phases onto the outputs."""
    found = {(aggressor, node): term(core.c(aggressor, node), aggressor, node, signal)
             for aggressor in AGGRESSORS for node in FLOATING}
    for aggressor in OUTPUT_SWING:
        for output in OUTPUTS:
            found[(aggressor, output)] = term(core.c(aggressor, output), aggressor, output, signal)
    return found


def trip(core, signal):
    return sum(terms(core, signal).values())


def diagnostics(core):
    """(group, nodes, mV at 0 V, mV at 1 V, fF at the limit of its share) for each group of nets
    onto the reset plate and onto each pair of partner gates, largest first."""
    rows = []
    for group in GROUPS:
        for nodes in [("prst",)] + PARTNERS:
            shifts = [sum(term(core.c(a, n), a, n, s) for a in group for n in nodes) for s in SIGNALS]
            worst_per_ff = max(abs(term(1.0, a, nodes[0], s)) for a in group for s in SIGNALS)
            limit = SHARE / worst_per_ff if worst_per_ff else float("inf")
            rows.append((group, nodes, shifts[0], shifts[1], limit))
    shifts = [sum(term(core.c(a, o), a, o, s) for a in OUTPUT_SWING for o in OUTPUTS) for s in SIGNALS]
    worst_per_ff = max(abs(term(1.0, a, "outp", 0.0)) for a in OUTPUT_SWING)
    rows.append((tuple(OUTPUT_SWING), tuple(OUTPUTS), shifts[0], shifts[1], SHARE / worst_per_ff))
    fringe = [term(core.c("psig", "inam") - core.c("ramp", "inam"), "psig", "inam", s) for s in SIGNALS]
    rows.append((("psig", "ramp"), ("inam", "fringe"), fringe[0], fringe[1], SHARE / abs(term(1.0, "psig", "inam", 1.0))))
    return sorted(rows, key=lambda row: -max(abs(row[2]), abs(row[3])))


def report(core):
    """(budget, figure, limit, met, detail) for every budget that gates."""
    rows = []
    for signal in SIGNALS:
        shift = trip(core, signal)
        rows.append((f"trip_{signal:.0f}v", abs(shift), TRIP_MAX, abs(shift) <= TRIP_MAX,
                     f"{shift:+.3f} mV at a signal of {signal:.0f} V"))
    totals = [(abs(core.total(x) - core.total(y)), f"{x} {core.total(x):.2f} against {y} {core.total(y):.2f}")
              for x, y in PARTNERS]
    figure, detail = max(totals, key=lambda item: item[0])
    rows.append(("gate_totals", figure, GATE_TOTALS_DIFF, figure <= GATE_TOTALS_DIFF, detail))
    pair_a, pair_b = core.c("inap", "inam"), core.c("inbp", "inbm")
    rows.append(("gate_pairs", abs(pair_a - pair_b), GATE_PAIRS_DIFF, abs(pair_a - pair_b) <= GATE_PAIRS_DIFF,
                 f"inap to inam {pair_a:.3f}, inbp to inbm {pair_b:.3f}"))
    outputs = [(core.total(output), f"all wiring on {output}") for output in OUTPUTS]
    figure, detail = max(outputs, key=lambda item: item[0])
    rows.append(("output_wiring", figure, OUTPUT_MAX, figure <= OUTPUT_MAX, detail))
    return rows


def static_trip(folder):
    """(signal in V, static trip in mV) of one decide run folder, from its logs."""
    folder = Path(folder)
    values = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                match = re.match(r"^\s*(static_trip_mv|vrst_0|vsig_0)\s*=\s*(\S+)\s*$", line)
                if match:
                    try:
                        values[match[1]] = float(match[2])
                    except ValueError:
                        raise NetlistError(f"{path}: {match[1]} = {match[2]!r} is not a number")
    missing = [name for name in ("static_trip_mv", "vrst_0", "vsig_0") if name not in values]
    if missing:
        raise NetlistError(f"{folder}: no {', '.join(missing)} in run.log or post.log")
    return values["vrst_0"] - values["vsig_0"], values["static_trip_mv"]


def listed(pending_text):
    keys = set()
    for line in pending_text.splitlines():
        words = line.split()
        if words and words[0].startswith("coupling-"):
            keys.add(words[0][len("coupling-"):])
    return keys


def print_report(core, rows, waived, runs):
    failed = False
    print("systematic trip of the drawn core, ramp-referred (tt, AVDD 3.3 V, no pixel offset)")
    for name, figure, limit, met, detail in rows:
        unit = "mV" if name.startswith("trip_") else "fF"
        verdict = "met" if met else ("missed, pending" if name in waived else "MISSED")
        failed |= not met and name not in waived
        print(f"  {name:14s} {figure:8.3f} {unit} (limit {limit:g}) {verdict}: {detail}")
    slope = trip(core, 1.0) - trip(core, 0.0)
    print(f"  slope          {slope:+8.3f} mV/V")
    print("terms onto each floating node, mV at a signal of 0 V and 1 V (largest first; fF between the nets)")
    at0, at1 = terms(core, 0.0), terms(core, 1.0)
    units = [("psig", "inam"), ("ramp", "inam")]
    for (aggressor, node), shift in sorted(at0.items(), key=lambda item: -max(abs(item[1]), abs(at1[item[0]]))):
        if (aggressor, node) in units:
            continue
        if core.c(aggressor, node) and max(abs(shift), abs(at1[(aggressor, node)])) >= 0.0005:
            print(f"  {aggressor:9s} onto {node:5s} {core.c(aggressor, node):7.4f} fF {shift:+8.3f} {at1[(aggressor, node)]:+8.3f}")
    fringe = sum(at1[unit] for unit in units)
    print(f"  the signal and ramp units' own fringes on inam, {core.c('psig', 'inam'):.4f} and {core.c('ramp', 'inam'):.4f} fF: "
          f"{sum(at0[unit] for unit in units):+.3f} {fringe:+.3f}")
    print(f"diagnostics: each group of nets onto the reset plate or a pair of partner gates, against its share "
          f"({SHARE:.2f} mV, a quarter of the sum); fF is one net alone at that share")
    compensated = {(aggressor, node) for aggressor, first, second in COMPENSATIONS for node in (first, second)}
    for group, nodes, shift0, shift1, limit in diagnostics(core):
        worst = max(abs(shift0), abs(shift1))
        nets = " and ".join(group)
        if nodes[-1] == "fringe":
            onto = "signal against ramp unit fringe on inam"
        elif nodes == tuple(OUTPUTS):
            onto = f"{nets} onto outp against outm, at release"
        else:
            onto = f"{nets} onto {' against '.join(nodes)}"
        if worst < 0.0005:
            continue
        if worst <= SHARE:
            verdict = "within its share"
        elif any((aggressor, node) in compensated for aggressor in group for node in nodes):
            verdict = "over its share, compensated below"
        else:
            verdict = "over its share"
        print(f"  {onto:40s} {shift0:+8.3f} {shift1:+8.3f} mV (share {SHARE:.2f} mV, {limit:.4f} fF) {verdict}")
    for aggressor, first, second in COMPENSATIONS:
        shifts = [term(core.c(aggressor, first), aggressor, first, s) + term(core.c(aggressor, second), aggressor, second, s)
                  for s in SIGNALS]
        print(f"compensation: {aggressor} onto {first} {core.c(aggressor, first):.4f} fF against the deliberate "
              f"{aggressor} onto {second} {core.c(aggressor, second):.4f} fF: {shifts[0]:+.3f} and {shifts[1]:+.3f} mV")
    for output in OUTPUTS:
        couplings = ", ".join(f"{node} {core.c(output, node):.3f}" for node in FLOATING)
        print(f"{output} onto the floating nodes ({couplings} fF): back at its auto-zero level at the trip, 0 mV; "
              f"it loads the outputs and the auto-zero loop, not the trip")
    for signal, measured, folder in runs:
        predicted = trip(core, signal)
        print(f"decide {folder}: signal {signal:.3f} V, static trip {measured:+.3f} mV; this report {predicted:+.3f} mV "
              f"(the schematic's own residual not included), difference {measured - predicted:+.3f} mV")
    return failed


def main(argv):
    parser = argparse.ArgumentParser(prog="coupling.py", add_help=False)
    parser.add_argument("netlist")
    parser.add_argument("pending", nargs="?", default="signoff/pending")
    parser.add_argument("--decide", nargs="+", default=[])
    try:
        args = parser.parse_args(argv[1:])
    except SystemExit:
        return 2
    try:
        core = Core(capacitances(Path(args.netlist).read_text()))
        rows = report(core)
        waived = listed(Path(args.pending).read_text())
        runs = [(*static_trip(folder), folder) for folder in args.decide]
    except (OSError, NetlistError) as error:
        print(f"coupling.py: {error}", file=sys.stderr)
        return 2
    return 1 if print_report(core, rows, waived, runs) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
