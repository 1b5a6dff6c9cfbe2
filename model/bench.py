"""Command bench `model`: parameter runs on the trip deck's circuit, the model's trip shift, and
the transistors' own from the same sample."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy  # noqa: E402

import staircase  # noqa: E402
import wrdata  # noqa: E402
from model import deck, trip  # noqa: E402

ROOT = deck.ROOT
TIMEOUT = 1500  # seconds for one ngspice run
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa",
             f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
CONVERSIONS = 3
OFFSET_STEP = 0.05  # V of pixel offset from one conversion to the next
FINGERPRINT_TOLERANCE = 10e-6  # V
ERROR = re.compile(r"^\s*(error|fatal)|timestep too small|singular matrix|no convergence|"
                   r"unknown (parameter|subckt|model)|could not find", re.I)

# SAMPLING RUN
# Phase times within a conversion (ns) at which the sampled nodes are read; each lies 9 to 80 ns
# after the edge before it, when the gates have settled. In phi2 the ramp jumps to the ideal trip
# and holds: the trip level is read after the outputs have recovered from saturation, just
# before the sixth strobe, and again 5.4 us later for the floating gates' drift, which the trip
# bench's trip sees about 6 us into its window.
SAMPLING_STEPS = 70
MOMENTS = {"az_end": 399, "released": 409, "phi1_off": 419, "s1_on": 719, "s1_off": 729,
           "s2_settled": 999, "trip_level": 1575, "held": 6975}
FIRST_STROBE = 1080e-9

# TRANSFER RUN
SWEEP_SPAN = 10e-3  # V of inam either side of its value at the ideal trip level: 23 mV of ramp
SWEEP_STEP = 100e-6
SENSITIVITY_SPAN = 0.5e-3

# LATCH RUN
LATCH_STEPS = 80
LATCH_FINE = 0.05e-3  # ramp-referred, as the decide bench's staircase
STROBE_AFTER_STEP = 80e-9
STEP_PERIOD = 100e-9


class BenchError(Exception):
    pass


# RUNNING NGSPICE

def run_ngspice(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (folder / f"{name}.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {TIMEOUT} s") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if ERROR.search(line)]
    if result.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice failed (exit {result.returncode}): " + "; ".join(bad[:3]))
    return log


def wanted(values, names, run):
    missing = [n for n in names if n not in values or not math.isfinite(values[n])]
    if missing:
        raise BenchError(f"{run}: printed no " + ", ".join(missing))
    return {n: values[n] for n in names}


# FINGERPRINT
# Each run starts from the auto-zero operating point of the trip deck's own sources. Its gates
# and outputs carry the sample's pair, tail and load mismatch, so equal values in every run show
# that every run drew the same sample.

FINGERPRINT_NODES = {**deck.GATES, **deck.OUTPUTS}


def fingerprint_lines(index="", file="fingerprint.txt"):
    """Each node as a vector of its own, written to nine digits (print and echo give six)."""
    lets = [f"let fp_{name} = v({node}){index}" for name, node in FINGERPRINT_NODES.items()]
    return [*lets, "set wr_singlescale", "set wr_vecnames",
            f"wrdata {file} " + " ".join(f"fp_{name}" for name in FINGERPRINT_NODES)]


def scalars(path, names):
    """Named values from the first row of a table that wrdata wrote; missing or garbled fails."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError:
        raise BenchError(f"{path}: missing") from None
    if len(lines) < 2 or len(lines[0]) != len(lines[1]):
        raise BenchError(f"{path}: no row of values under its names")
    row = dict(zip(lines[0], lines[1]))
    try:
        values = {name: float(row[name]) for name in names}
    except (KeyError, ValueError):
        raise BenchError(f"{path}: garbled or without " + ", ".join(names)) from None
    if not all(math.isfinite(v) for v in values.values()):
        raise BenchError(f"{path}: a value is not finite")
    return values


def fingerprint(path):
    return scalars(path, [f"fp_{name}" for name in FINGERPRINT_NODES])


def same_sample(prints):
    """All runs' fingerprints equal within the tolerance; returns the largest difference."""
    first_run, first = next(iter(prints.items()))
    worst = 0.0
    for run, values in prints.items():
        for name, value in values.items():
            difference = abs(value - first[name])
            worst = max(worst, difference)
            if difference > FINGERPRINT_TOLERANCE:
                raise BenchError(f"{run} drew another sample than {first_run}: {name} differs by "
                                 f"{difference * 1e6:.3g} uV")
    return worst


# DECKS

def trip_and_sampling(circuit, prst, psig):
    """The trip deck as it stands, then the sampling run on the same sample (alterparam, reset)."""
    nodes = {**deck.GATES, **deck.OUTPUTS, **deck.LATCH, "prst": prst, "psig": psig, "ramp": "ramp", "pix": "pix"}
    tconv = 1000e-9 + SAMPLING_STEPS * 100e-9 + 200e-9
    control = [
        "save v(pix) v(ramp) v(q) v(en) " + " ".join(f"v({n})" for n in FINGERPRINT_NODES.values()),
        "op",
        *fingerprint_lines(file="fingerprint_trip.txt"),
        "let tstop = 3 * tconv",
        "tran 0.5n $&tstop",
        "wrdata strobes.txt v(en) v(q) v(ramp)",
        "let conversion = 0",
        "while conversion < 3",
        "  let t_reset = conversion * tconv + 715n",
        "  let t_signal = conversion * tconv + 995n",
        "  meas tran vrst find v(pix) at=$&t_reset",
        "  meas tran vsig find v(pix) at=$&t_signal",
        "  meas tran r0_level find v(ramp) at=$&t_signal",
        "  echo \"vrst_$&conversion = $&vrst\"",
        "  echo \"vsig_$&conversion = $&vsig\"",
        "  echo \"r0_$&conversion = $&r0_level\"",
        "  let conversion = conversion + 1",
        "end",
        "let tconv_ns = tconv * 1e9",
        "echo \"tconv_ns = $&tconv_ns\"",
        "* SAMPLING RUN",
        "* the ramp parks at R0, then jumps to the ideal trip level and holds there",
        "alterparam fine=0",
        f"alterparam steps={SAMPLING_STEPS}",
        "reset",
        "save " + " ".join(f"v({n})" for n in nodes.values()),
        "op",
        *fingerprint_lines(file="fingerprint_sampling.txt"),
        f"tran 0.5n {CONVERSIONS * tconv * 1e9:.1f}n",
        "wrdata sampling.txt " + " ".join(f"v({n})" for n in nodes.values()),
    ]
    return circuit, [], control, list(nodes), tconv


def static_phases(circuit):
    """Phase, pixel and ramp sources as DC sources at their first values: the auto-zero state."""
    return deck.replace_sources(circuit, {
        "vphi_az": "vphi_az phi_az 0 dc {dvdd}", "vphi1": "vphi1 phi1 0 dc {dvdd}",
        "vs1": "vs1 s1 0 dc 0", "vs2": "vs2 s2 0 dc 0", "vphi2": "vphi2 phi2 0 dc 0", "ven": "ven en 0 dc 0",
        "vpixs": "vpixs pixs 0 dc {vreset} ac 0", "brs": "vramp ramps 0 dc {r0} ac 0"})


AMPLIFY = ["alter vphi_az dc=0", "alter vphi1 dc=0", "alter vs2 dc={dvdd}", "alter vphi2 dc={dvdd}"]


def forcing_sources(targets, driven=None):
    """Each gate pulled to its own target through 1 ohm once v(force) is 1; open at 0. The
    driven gate's target source is the caller's."""
    lines = ["vforce force 0 dc 0"]
    for name, node in deck.GATES.items():
        if name != driven:
            lines.append(f"vt_{name} t_{name} 0 dc {targets[name]:.9f}")
        lines.append(f"bf_{name} {node} 0 i = v(force) * (v({node}) - v(t_{name}))")
    return lines


def amplify(dvdd):
    return [line.replace("{dvdd}", f"{dvdd:.6g}") for line in AMPLIFY]


def unit_formula(unit):
    """The kit's own expression for one plate's value (its capacitors in parallel), as a node
    voltage."""
    width, length, count = unit
    return (f"{{{count} * sw_cap_mim_ca * ({width:g} + sw_cap_mim_dw * 1e6) * ({length:g} + sw_cap_mim_dw * 1e6)}}")


def transfer_run(circuit, targets, dvdd, unit):
    """DC sweeps of inam with the other gates forced where the sampling run left them, one for
    each conversion; then the slopes and the AC response at conversion 0."""
    circuit = static_phases(circuit)
    control = ["op", *fingerprint_lines(), "let unit_f = v(unit)", "wrdata unit.txt unit_f", *amplify(dvdd), "alter vforce dc=1",
               "set wr_singlescale", "set wr_vecnames",
               f"let vd = v({deck.OUTPUTS['outp']}) - v({deck.OUTPUTS['outm']})"]
    vd = f"v({deck.OUTPUTS['outp']}) - v({deck.OUTPUTS['outm']})"
    for number, gates in enumerate(targets["trip_level"]):
        control += [f"alter vt_{name} dc={gates[name]:.9f}" for name in deck.GATES]
        centre = gates["inam"]
        control += [f"dc vt_inam {centre - SWEEP_SPAN:.9f} {centre + SWEEP_SPAN:.9f} {SWEEP_STEP:.3g}",
                    f"let vd = {vd}", f"wrdata transfer_{number}.txt vd"]
    gates = targets["trip_level"][0]
    for name in deck.GATES:
        control += [f"alter vt_{other} dc={gates[other]:.9f}" for other in deck.GATES]
        control += [f"dc vt_{name} {gates[name] - SENSITIVITY_SPAN:.9f} {gates[name] + SENSITIVITY_SPAN:.9f} "
                    f"{SENSITIVITY_SPAN / 5:.3g}", f"let vd = {vd}", f"wrdata slope_{name}.txt vd"]
    control += [f"alter vt_{other} dc={gates[other]:.9f}" for other in deck.GATES]
    control += ["alter vt_inam acmag=1", "ac dec 40 1k 1g", f"let gain = mag({vd})", "wrdata response.txt gain"]
    azimuth = targets["az_end"][0]
    control += [f"alter vt_{name} dc={azimuth[name]:.9f}" for name in deck.GATES]
    control += ["op", f"let vd_az_static = {vd}", "wrdata az_static.txt vd_az_static"]
    extra = forcing_sources(targets["trip_level"][0]) + [f"bunit unit 0 v = {unit_formula(unit)}"]
    return circuit, extra, control


def latch_run(circuit, gates, centre, ramp_ratio):
    """The column's own phases and strobes with the gates forced: inam steps as the trip bench's
    ramp would move it, about the centre, so the latch's flip gives its threshold with its own
    kickback."""
    tconv = 1000e-9 + LATCH_STEPS * 100e-9 + 200e-9
    step = (f"(time < 1000n ? 0 : {-LATCH_STEPS / 2 * LATCH_FINE:.6g} + {LATCH_FINE:.6g} * "
            f"min({LATCH_STEPS - 1}, floor((time - 1000n) / 100n)))")
    extra = forcing_sources(gates, driven="inam")
    extra += [f"bt_inam t_inam 0 v = {centre:.9f} + {ramp_ratio:.9f} * {step}", f"bstep offset 0 v = {step}"]
    outp, outm = deck.OUTPUTS["outp"], deck.OUTPUTS["outm"]
    control = ["op", *fingerprint_lines(), "alter vforce dc=1",
               f"save v(en) v(q) v(offset) v({outp}) v({outm})",
               f"tran 0.5n {tconv * 1e9:.1f}n",
               "set wr_singlescale", "set wr_vecnames",
               "wrdata latch_strobes.txt v(en) v(q) v(offset)",
               f"meas tran outp_az find v({outp}) at=399n",
               f"meas tran outm_az find v({outm}) at=399n",
               "let vd_az_forced = outp_az - outm_az",
               "wrdata az_forced.txt vd_az_forced"]
    return circuit, extra, control


# Level shifters' output NMOS that are fully on in the amplification phase, by the phase node
# they pull low; the kit gives them negative thermal noise too, so each is bounded like S2.
DRIVERS = {"phi_az": "xdut.phi_az_h", "phi1": "xdut.phi1_h", "s1": "xdut.s1_h", "s2b": "xdut.s2_hb", "sh": "xdut.sh_h"}


def noise_run(circuit, extracted, temperature, dvdd, pix):
    """The noise bench's analysis on the trip deck's circuit: amplification phase, gates held at
    their auto-zero point by bench-only inductors, the ramp source as the input."""
    circuit = static_phases(circuit)
    circuit = [line.replace("vramp ramps 0 dc {r0} ac 0", "vramp ramps 0 dc {r0 + vreset - pix} ac 1")
               for line in circuit]
    psig = deck.inner("xdut.xcore.xsampler.psig", extracted)
    g, o, l = deck.GATES, deck.OUTPUTS, deck.LATCH
    extra = [f"ldcap {g['inap']} {o['outm']} 1e16", f"ldcam {g['inam']} {o['outp']} 1e16",
             f"ldcbp {g['inbp']} {o['outp']} 1e16", f"ldcbm {g['inbm']} {o['outm']} 1e16",
             f"ldclp {l['latchp']} xdut.vcm2 1e16", f"ldclm {l['latchm']} xdut.vcm2 1e16",
             f"izs2n pix {psig} dc 0 ac 0", "btemp temp_c 0 v=temper"]
    extra += [f"iz_{name} {node} 0 dc 0 ac 0" for name, node in DRIVERS.items()]
    extra += [f"iaop 0 {o['outp']} dc 0 ac 0", f"iaom {o['outm']} 0 dc 0 ac 0"]
    control = ["op", *fingerprint_lines(), f"option temp={temperature:g}", *amplify(dvdd), f"alter vpixs dc={pix:.6g}",
               f"set lp = {l['latchp']}", f"set lm = {l['latchm']}",
               "set sqrnoise", "set wr_singlescale", "set wr_vecnames",
               "op", "echo \"temp_c $&v(temp_c)\" > noise_op.txt",
               "noise v($lp,$lm) vramp dec 20 1 1e9 1", "setplot previous", "wrdata noise_density.txt all",
               "ac dec 20 1 1e9", "let gain = mag(v($lp) - v($lm))", "wrdata noise_gain.txt gain",
               "alter vramp acmag=0", "alter izs2n acmag=1", "ac dec 20 1 1e9",
               "let z2 = mag(v($lp) - v($lm))^2", "wrdata noise_z_s2n.txt z2",
               f"let ron = mag(v({psig}) - v(pix))", "meas ac ron_s2 find ron at=1",
               "let gds_s2 = 1 / ron_s2", "echo \"switch s2 $&gds_s2 noise_z_s2n.txt\" >> noise_op.txt"]
    source = "izs2n"
    for name, node in DRIVERS.items():
        control += [f"alter {source} acmag=0", f"alter iz_{name} acmag=1", "ac dec 20 1 1e9",
                    "let z2 = mag(v($lp) - v($lm))^2", f"wrdata noise_z_{name}.txt z2",
                    f"let ron = mag(v({node}))", f"meas ac ron_{name} find ron at=1", f"let gds_{name} = 1 / ron_{name}",
                    f"echo \"switch {name} $&gds_{name} noise_z_{name}.txt\" >> noise_op.txt"]
        source = f"iz_{name}"

    # The signal and ramp plates' shares of inam, from one AC point each; the ratio of the two
    # is Csig / Cramp, free of the Miller share that both carry.
    inam = deck.GATES["inam"]
    control += [f"alter {source} acmag=0", "alter vramp acmag=1", "ac lin 1 10k 10k",
                f"let a_ramp = mag(v({inam})) / mag(v(ramp))", "wrdata divider_ramp.txt a_ramp",
                "alter vramp acmag=0", "alter vpixs acmag=1", "ac lin 1 10k 10k",
                f"let a_signal = mag(v({inam})) / mag(v({psig}))", "wrdata divider_signal.txt a_signal"]

    # Each gate's share of a differential move of the outputs, driven at the outputs alone:
    # the overlap of the auto-zero switches and the pairs' own capacitances.
    vd = f"(v({o['outp']}) - v({o['outm']}))"
    control += ["alter vpixs acmag=0", "alter iaop acmag=1", "alter iaom acmag=1", "ac lin 1 10k 10k",
                *[f"let k_{name} = real(v({node}) / {vd})" for name, node in g.items()],
                "wrdata feedback.txt " + " ".join(f"k_{name}" for name in g)]
    return circuit, extra, control


# READING THE RUNS

def sampled(folder, names, tconv):
    """Each node at each moment of each conversion of the sampling run."""
    try:
        columns, table = wrdata.read(folder / "sampling.txt")
    except ValueError as error:
        raise BenchError(str(error)) from None
    if len(columns) != len(names) + 1 or columns[0] != "time":
        raise BenchError("sampling.txt: columns are not time and the sampled nodes")
    time = table[:, 0]
    out = {moment: [] for moment in MOMENTS}
    for number in range(CONVERSIONS):
        for moment, ns in MOMENTS.items():
            at = number * tconv + ns * 1e-9
            if at > time[-1]:
                raise BenchError("sampling.txt ends before the last conversion")
            out[moment].append({name: float(numpy.interp(at, time, table[:, index + 1]))
                                for index, name in enumerate(names)})
    return out


def sweep(folder, name):
    try:
        columns, table = wrdata.read(folder / name)
    except ValueError as error:
        raise BenchError(str(error)) from None
    if table.shape[1] != 2:
        raise BenchError(f"{name}: not one swept source and one output")
    return table[:, 0], table[:, 1]


def transistor_trips(folder, log, dvdd):
    """The trip bench's own figures, from this run's strobes."""
    try:
        table = staircase.read_strobes(folder / "strobes.txt")
        return staircase.trip_figures(table, staircase.read_levels(log), dvdd / 2)
    except ValueError as error:
        raise BenchError(f"trip: {error}") from None


def latch_threshold(folder, dvdd):
    """Ramp-referred offset of the staircase at the latch's flip."""
    try:
        table = staircase.read_strobes(folder / "latch_strobes.txt")
        found = staircase.decisions(table, dvdd / 2, 1000e-9, 1000e-9 + LATCH_STEPS * 100e-9)
        return staircase.trip(found)
    except ValueError as error:
        raise BenchError(f"latch: {error}") from None


def unit_capacitance(netlist):
    """The sampler's unit, from the MIM devices on the gate nets: (w, l) in um of one drawn
    capacitor, and how many of them in parallel make one plate (the ramp plate's count on inam)."""
    sizes, ramp_plate = set(), 0
    for line in Path(netlist).read_text().lower().splitlines():
        words = line.split()
        if "sky130_fd_pr__cap_mim_m3_1" in words and set(words[1:3]) & set(deck.GATES):
            size = dict(word.split("=", 1) for word in words if "=" in word)
            sizes.add((float(size["w"]), float(size["l"])))
            ramp_plate += set(words[1:3]) == {"inam", "ramp"}
    if len(sizes) != 1:
        raise BenchError(f"the gates' capacitors are not one unit size: {sorted(sizes)}")
    if not ramp_plate:
        raise BenchError("no capacitor joins inam to the ramp")
    return (*sizes.pop(), ramp_plate)


# BENCH

def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_DVDD", "SIGNOFF_TEMP"]
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise BenchError("not run by signoff: no " + ", ".join(missing))
    return {n: os.environ[n] for n in names}


def measure(env):
    folder = Path(env["SIGNOFF_DIR"])
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    dvdd, temperature = float(env["SIGNOFF_DVDD"]), float(env["SIGNOFF_TEMP"])
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    extracted = ".subckt preamp " not in Path(netlist).read_text().lower()
    circuit = deck.trip_circuit(extracted)
    prst = deck.inner("xdut.xcore.xsampler.prst", extracted)
    psig = deck.inner("xdut.xcore.xsampler.psig", extracted)
    prints = {}

    # TRIP AND SAMPLING
    body, extra, control, names, tconv = trip_and_sampling(circuit, prst, psig)
    log = run_ngspice(folder / "trip", "trip", deck.deck("model: trip and sampling", header, netlist, pdk,
                                                         body, extra, control))
    prints["trip"] = fingerprint(folder / "trip" / "fingerprint_trip.txt")
    prints["sampling"] = fingerprint(folder / "trip" / "fingerprint_sampling.txt")
    try:
        transistors = transistor_trips(folder / "trip", log, dvdd)
    except BenchError as error:
        transistors = {"error": str(error)}
    levels = wanted(staircase.read_levels(log), [f"{k}_{n}" for n in range(CONVERSIONS) for k in ("vrst", "vsig", "r0")],
                    "trip")
    moments = sampled(folder / "trip", names, tconv)

    # TRANSFER
    unit = unit_capacitance(netlist)
    body, extra, control = transfer_run(circuit, moments, dvdd, unit)
    run_ngspice(folder / "transfer", "transfer", deck.deck("model: pair transfers", header, netlist, pdk,
                                                           body, extra, control))
    prints["transfer"] = fingerprint(folder / "transfer" / "fingerprint.txt")
    vd_az_static = scalars(folder / "transfer" / "az_static.txt", ["vd_az_static"])["vd_az_static"]
    unit_farad = scalars(folder / "transfer" / "unit.txt", ["unit_f"])["unit_f"]
    transfers = [sweep(folder / "transfer", f"transfer_{n}.txt") for n in range(CONVERSIONS)]
    slopes = {name: trip.slope(*sweep(folder / "transfer", f"slope_{name}.txt")) for name in deck.GATES}
    frequency, gain = sweep(folder / "transfer", "response.txt")

    # LATCH
    ramp_ratio = trip.divider(moments, "inam", "ramp", "s2_settled", "trip_level")[0]
    # The staircase is centred where the static output returns to its auto-zero value, so the
    # latch's flip lies inside it however far the trip is from the ideal.
    reset = moments["az_end"][0]
    try:
        centre = trip.static_crossing(*transfers[0], reset["outp"] - reset["outm"])
    except trip.ModelError:
        centre = moments["trip_level"][0]["inam"]
    body, extra, control = latch_run(circuit, moments["trip_level"][0], centre, ramp_ratio)
    run_ngspice(folder / "latch", "latch", deck.deck("model: latch threshold", header, netlist, pdk,
                                                     body, extra, control))
    prints["latch"] = fingerprint(folder / "latch" / "fingerprint.txt")
    vd_az_forced = scalars(folder / "latch" / "az_forced.txt", ["vd_az_forced"])["vd_az_forced"]
    latch_flip = latch_threshold(folder / "latch", dvdd)

    # NOISE
    noise, dividers, feedback = {}, {}, {}
    for celsius in (27, 85):
        name = f"noise_{celsius}"
        body, extra, control = noise_run(circuit, extracted, celsius, dvdd, levels["vsig_0"])
        run_ngspice(folder / name, name, deck.deck(f"model: noise at {celsius} C", header, netlist, pdk,
                                                   body, extra, control))
        prints[name] = fingerprint(folder / name / "fingerprint.txt")
        post = subprocess.run([sys.executable, str(ROOT / "benches" / "noise.py"), str(folder / name)],
                              capture_output=True, text=True)
        (folder / name / "post.log").write_text(post.stdout + post.stderr)
        if post.returncode != 0:
            raise BenchError(f"{name}: noise.py failed: {post.stderr.strip()[-300:]}")
        noise[celsius] = wanted(staircase.read_levels(post.stdout), ["in_uv"], name)["in_uv"]
        dividers[celsius] = {**scalars(folder / name / "divider_ramp.txt", ["a_ramp"]),
                             **scalars(folder / name / "divider_signal.txt", ["a_signal"])}
        feedback[celsius] = scalars(folder / name / "feedback.txt", [f"k_{g}" for g in deck.GATES])

    worst_difference = same_sample(prints)
    steps, fine = deck.parameter(circuit, "steps"), deck.parameter(circuit, "fine")
    return {"extracted": extracted, "transistors": transistors, "levels": levels, "moments": moments,
            "transfers": [[list(x), list(y)] for x, y in transfers], "slopes": slopes,
            "response": [list(frequency), list(gain)], "vd_az_static": vd_az_static,
            "vd_az_forced": vd_az_forced, "latch_flip": latch_flip, "latch_centre": centre, "thermal_uv": noise,
            "ac_dividers": dividers[27],
            "feedback": {g: feedback[27][f"k_{g}"] for g in deck.GATES},
            "unit_um": unit, "unit_f": unit_farad, "fingerprint_difference": worst_difference, "corner_temp": temperature,
            "trip_fine": fine, "trip_steps": steps, "latch_fine": LATCH_FINE,
            "strobe_after_step": STROBE_AFTER_STEP, "step_period": STEP_PERIOD, "first_strobe": FIRST_STROBE,
            "level_time": MOMENTS["trip_level"] * 1e-9, "held_time": MOMENTS["held"] * 1e-9,
            "sweep_step": SWEEP_STEP}


def main():
    try:
        env = environment()
        measured = measure(env)
        folder = Path(env["SIGNOFF_DIR"])
        (folder / "model_runs.json").write_text(json.dumps(measured, indent=1))
        result = trip.evaluate(measured)
    except (BenchError, deck.DeckError, trip.ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    (folder / "model_params.json").write_text(json.dumps(result, indent=1))
    for name, value in trip.figures(result).items():
        print(f"{name} = {value:.6g}")
    if result["shift_error_mv"] is None:
        # the model's own figures stand; the transistors' trip did not, so neither does the row
        print(f"model: {result['transistors']['error']}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
