"""Decks of the model bench: the trip deck's circuit, with only ideal sources and the analysis changed."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TRIP_DECK = ROOT / "benches" / "trip.sp"
STANDARD_CELLS = Path("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
STANDARD_CELL = "sky130_fd_sc_hd__nor2_1"
DRAWN_FILES = {"core.spice"}  # the drawn core comes from signoff's netlist, as in the trip bench
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I)
INNER = re.compile(r"\bxcore\.(x[a-z0-9_]+)\.([a-z0-9_]+)", re.I)
ELEMENT = re.compile(r"^([a-z][a-z0-9_]*)\s", re.I)

# NODES
# As seen from the top level, through the column instance xdut.
GATES = {"inap": "xdut.xcore.inap", "inam": "xdut.xcore.inam", "inbp": "xdut.xcore.inbp", "inbm": "xdut.xcore.inbm"}
OUTPUTS = {"outp": "xdut.outp", "outm": "xdut.outm"}
LATCH = {"latchp": "xdut.xlatch.inp", "latchm": "xdut.xlatch.inm"}
PHASES = ["vphi_az", "vphi1", "vs1", "vs2", "vphi2", "ven"]


class DeckError(Exception):
    pass


def logical_lines(path):
    """Lines with continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise DeckError(f"{path}: continuation with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def expand(path, top=True):
    """The deck's lines with its .include files in place, except the drawn cells' and
    everything from .control on."""
    out = []
    for line in logical_lines(path):
        if line.lower().startswith(".control") or line.lower() == ".end":
            break
        match = INCLUDE.match(line)
        if match:
            name = match[1].replace("$ROOT", str(ROOT))
            target = Path(name) if Path(name).is_absolute() else Path(path).parent / name
            if target.name in DRAWN_FILES:
                continue
            if not target.is_file():
                raise DeckError(f"{path}: included file {target} is missing")
            out += expand(target, top=False)
        else:
            out.append(line)
    if top and not out:
        raise DeckError(f"{path}: no circuit")
    return out


def trip_circuit(extracted):
    """The trip deck's parameters, subcircuits and instances, in its own order."""
    lines = expand(TRIP_DECK)
    if extracted:
        lines = [INNER.sub(r"xcore.\1_\2", line) for line in lines]
    return lines


def parameter(lines, name):
    """A number from the circuit's .param lines, with SPICE's scale suffixes."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    for line in lines:
        if line.lower().startswith(".param"):
            for word in line.split()[1:]:
                key, _, value = word.partition("=")
                if key.lower() == name:
                    match = re.fullmatch(r"([-+0-9.e]+)(meg|[fpnumkg])?", value.lower())
                    if not match:
                        raise DeckError(f".param {name}={value} is not a number")
                    return float(match[1]) * scale.get(match[2], 1.0)
    raise DeckError(f"the trip deck sets no .param {name}")


def inner(node, extracted):
    """A node of the sampler or preamp, as the schematic or the extraction names it."""
    return node.replace(".xsampler.", ".xsampler_" if extracted else ".xsampler.")


def standard_cell(pdk_root):
    """The one standard cell of the column, as the kit ships it."""
    path = Path(pdk_root) / STANDARD_CELLS
    if not path.is_file():
        raise DeckError(f"{path} is missing")
    text = path.read_text()
    match = re.search(rf"^\.subckt {STANDARD_CELL} .*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise DeckError(f"{path} has no {STANDARD_CELL}")
    return match[0]


def kit_instances(lines):
    """The instances that draw mismatch (subcircuit calls), in order: the list two decks must share."""
    return [line.split()[0].lower() for line in lines if line[:1].lower() == "x"]


def replace_sources(lines, replacements):
    """The circuit with whole source lines swapped, found by element name. Only ideal sources
    (V, I, B) may be swapped; every name must be found exactly once."""
    out, found = [], set()
    for line in lines:
        match = ELEMENT.match(line)
        name = match[1].lower() if match else None
        if name in replacements:
            if name[0] not in "vib":
                raise DeckError(f"{name} is not an ideal source")
            found.add(name)
            out.append(replacements[name])
        else:
            out.append(line)
    missing = set(replacements) - found
    if missing:
        raise DeckError("the trip deck has no " + ", ".join(sorted(missing)))
    return out


def deck(title, header, netlist, pdk_root, circuit, extra, control):
    return "\n".join([f"* {title}", f".include {header}", f".include {netlist}", standard_cell(pdk_root),
                      *circuit, *extra, ".control", *control, ".endc", ".end", ""])
