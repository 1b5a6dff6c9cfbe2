"""Wiring capacitance onto the core's floating nodes, from its extracted netlist, against
the layout budgets.

Usage: coupling.py NETLIST [PENDING]. Exits 1 on a missed budget that PENDING (default
signoff/pending) does not list as coupling-BUDGET, and 2 on a netlist it cannot read.
"""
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
LINES = PHASES + [phase + "_b" for phase in PHASES]
GATES = ["inap", "inam", "inbp", "inbm"]
MOVING = ["pix", "psig", "ramp", "outp", "outm"] + LINES
PARTNERS = [("inam", "inbm"), ("inap", "inbp")]

# OWN UNITS
# Magic extracts each MIM unit's plate fringe as a parasitic between its two plates, on top of
# the device, and cannot tell it from wiring between the same two nets. Those pairs carry the
# signal by design, so they are left out of the wiring budgets; the signal and ramp units'
# fringes must match, since their ratio is the conversion gain.
OWN_UNITS = [("inam", "psig"), ("inam", "ramp"), ("inbm", "prst"), ("inbm", "vref"), ("inap", "vref"), ("inbp", "vref")]

# BUDGETS (fF, mV)
GATE_MAX = 0.2
PARTNER_DIFF = 0.1
PHASE_PARTNER_DIFF = 0.05
PRST_MAX = 0.1
COMPLEMENT_DIFF = 0.02
OUTPUT_MAX = 10.0
SYSTEMATIC_MAX = 1.0
# 0.4 fF is 0.1 % of a unit (1 mV of conversion gain at a 1 V signal) and the 0.2 fF budget
# twice over. Gate to gate inside a pair scales that pair's differential divider; a pair-A
# against pair-B difference of dC leaves 2 dC / 838 fF of the pixel offset uncancelled, so
# 0.8 fF is 0.1 mV at 50 mV.
UNIT_FRINGE_DIFF = 0.2
GATE_PAIRS_DIFF = 0.8
# Each gate's whole capacitance sets its pair's divider; gates of pair A and pair B that
# differ by dC leave dC / 920 fF of the pixel offset uncancelled, so 1.8 fF is 0.1 mV at 50 mV.
GATE_TOTALS_DIFF = 1.8

# TRIP SENSITIVITY
# Charge dQ on a node moves the ramp-referred trip by SIGN * dQ / SENSITIVITY. A gate with
# 2 Cu to AC ground (838 fF) and the ramp's Cu (400 fF) gives dQ / 400 fF; gate B- keeps only
# 448 fF to AC ground once S1 has opened, so dQ * 838 / (448 * 400) = dQ / 214 fF; the held
# reset plate gives dQ / 219 fF. The trip holds (A- - A+) = (B- - B+).
SENSITIVITY = {"inap": 400.0, "inam": 400.0, "inbp": 400.0, "inbm": 214.0, "prst": 219.0}
SIGN = {"inap": 1, "inam": -1, "inbp": -1, "inbm": 1, "prst": 1}

# SWINGS
# Net change of each aggressor (V) from the moment the node starts floating to the trip, at
# AVDD 3.3 V and pix 0.7 V (a 1 V signal, the trip bench's level). The gates float from the
# end of phi_az, the reset plate from the end of S1; the outputs are back at their auto-zero
# level at the trip.
AVDD = 3.3
SIGNAL = 1.0
GATE_SWING = {"pix": -SIGNAL, "psig": -SIGNAL, "ramp": SIGNAL, "outp": 0.0, "outm": 0.0,
              "phi_az": -AVDD, "phi_az_b": AVDD, "phi1": -AVDD, "phi1_b": AVDD,
              "s1": 0.0, "s1_b": 0.0, "s2": AVDD, "s2_b": -AVDD, "sh": 0.0, "sh_b": 0.0}
PRST_SWING = dict(GATE_SWING, phi_az=0.0, phi_az_b=0.0, phi1=0.0, phi1_b=0.0,
                  s1=-AVDD, s1_b=AVDD, sh=-AVDD, sh_b=AVDD)
PRST_MOVING = ["pix", "psig", "ramp", "s2", "s2_b", "sh", "sh_b"]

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


def report(pairs):
    """(budget, figure, limit, met, detail) for every budget, worst case first within each."""
    net = resolve(pairs)

    def between(first, second):
        if (first, second) in OWN_UNITS or (second, first) in OWN_UNITS:
            return 0.0
        return pairs.get(frozenset((net[first], net[second])), 0.0)

    def fringe(first, second):
        return pairs.get(frozenset((net[first], net[second])), 0.0)

    rows = []

    def worst(name, candidates, limit):
        figure, detail = max(candidates, key=lambda item: item[0])
        rows.append((name, figure, limit, figure <= limit, detail))

    worst("gate_wiring", [(between(a, g), f"{a} to {g}") for g in GATES for a in MOVING], GATE_MAX)
    worst("gate_partners", [(abs(between(a, x) - between(a, y)), f"{a} to {x} against {y}")
                            for a in MOVING for x, y in PARTNERS], PARTNER_DIFF)
    worst("phase_partners", [(abs(between(a, x) - between(a, y)), f"{a} to {x} against {y}")
                             for a in LINES for x, y in PARTNERS], PHASE_PARTNER_DIFF)
    worst("prst_wiring", [(between(a, "prst"), f"{a} to prst") for a in PRST_MOVING], PRST_MAX)
    worst("complements", [(abs(between(p, v) - between(p + "_b", v)), f"{p} against {p}_b onto {v}")
                          for p in PHASES for v in ("inbm", "prst")], COMPLEMENT_DIFF)
    signal, ramp = fringe("inam", "psig"), fringe("inam", "ramp")
    rows.append(("unit_fringe", abs(signal - ramp), UNIT_FRINGE_DIFF, abs(signal - ramp) <= UNIT_FRINGE_DIFF,
                 f"signal unit {signal:.3f}, ramp unit {ramp:.3f}"))
    pair_a, pair_b = fringe("inap", "inam"), fringe("inbp", "inbm")
    rows.append(("gate_pairs", abs(pair_a - pair_b), GATE_PAIRS_DIFF, abs(pair_a - pair_b) <= GATE_PAIRS_DIFF,
                 f"inap to inam {pair_a:.3f}, inbp to inbm {pair_b:.3f}"))
    totals = {gate: sum(value for key, value in pairs.items() if net[gate] in key) for gate in GATES}
    worst("gate_totals", [(abs(totals[x] - totals[y]), f"{x} {totals[x]:.2f} against {y} {totals[y]:.2f}")
                          for x, y in PARTNERS], GATE_TOTALS_DIFF)
    outputs = []
    for output in ("outp", "outm"):
        total = sum(value for key, value in pairs.items() if net[output] in key)
        outputs.append((total, f"all wiring on {output}"))
    worst("output_wiring", outputs, OUTPUT_MAX)

    terms = systematic_terms(between)
    total = sum(terms.values())
    detail = ", ".join(f"{node} {value:+.3f}" for node, value in terms.items())
    rows.append(("systematic_trip", abs(total), SYSTEMATIC_MAX, abs(total) <= SYSTEMATIC_MAX, f"{total:+.3f} mV: {detail}"))
    return rows


def systematic_terms(between):
    """Ramp-referred trip shift (mV) from the wiring onto each floating node."""
    terms = {}
    for node in GATES + ["prst"]:
        swing = PRST_SWING if node == "prst" else GATE_SWING
        charge = sum(between(aggressor, node) * change for aggressor, change in swing.items())
        terms[node] = SIGN[node] * charge / SENSITIVITY[node] * 1e3
    return terms


def listed(pending_text):
    keys = set()
    for line in pending_text.splitlines():
        words = line.split()
        if words and words[0].startswith("coupling-"):
            keys.add(words[0][len("coupling-"):])
    return keys


def main(argv):
    if len(argv) < 2:
        print("usage: coupling.py NETLIST [PENDING]", file=sys.stderr)
        return 2
    pending = Path(argv[2] if len(argv) > 2 else "signoff/pending")
    try:
        rows = report(capacitances(Path(argv[1]).read_text()))
        waived = listed(pending.read_text())
    except (OSError, NetlistError) as error:
        print(f"coupling.py: {error}", file=sys.stderr)
        return 2
    failed = False
    for name, figure, limit, met, detail in rows:
        unit = "mV" if name == "systematic_trip" else "fF"
        verdict = "met" if met else ("missed, pending" if name in waived else "MISSED")
        failed |= not met and name not in waived
        print(f"{name:16s} {figure:8.3f} {unit} (limit {limit:g}) {verdict}: {detail}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
