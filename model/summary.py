"""Summary of the model bench's runs: agreement, trip-sigma breakdown and noise (make model).

Usage: summary.py RUNS OUT.json PLOT.png, where RUNS holds signoff's run folders of bench model
(corners under RUNS/corners, mismatch samples under RUNS/mc), each with its model_params.json.
"""

import json
import math
import sys
from pathlib import Path

import numpy

LIMIT_MV = 0.3
CORNERS = ("tt", "ss_cold", "ff_hot")
SAMPLES = 10
# offsets of a column, for the conversion sweep; the ratio term is the gain's and the lag the sweep's
# own, and the gates' drift, mostly the simulator's gmin (E5), follows the trip bench's timing
OFFSET_TERMS = ("injection_az", "injection_s1", "offset", "coupling", "outputs", "residue", "latch", "pair")
# the trip-sigma breakdown, by the groups of the budget
GROUPS = {"capacitor ratio": ("ratio",), "injection mismatch": ("injection_az", "injection_s1"),
          "latch offset over gain": ("latch",), "pair and tail": ("pair", "residue"),
          "coupling and offset": ("coupling", "offset", "outputs"),
          "hold drift and lag": ("hold", "lag")}


class SummaryError(Exception):
    pass


def read_run(folder):
    path = Path(folder) / "model_params.json"
    try:
        result = json.loads(path.read_text())
    except OSError:
        raise SummaryError(f"{path}: missing") from None
    except ValueError as error:
        raise SummaryError(f"{path}: not JSON ({error})") from None
    for key in ("model", "transistors", "shift_error_mv", "terms_mv", "conversion_gain", "tau_ns", "noise_uv"):
        if key not in result:
            raise SummaryError(f"{path}: no {key}")
    return result


def runs(root):
    root = Path(root)
    corners = {name: read_run(root / "corners" / "spec" / "model" / name) for name in CORNERS}
    samples = [read_run(root / "mc" / "spec" / "model" / f"tt_sample_{n}") for n in range(1, SAMPLES + 1)]
    return corners, samples


def spread(values):
    values = numpy.asarray(values, float)
    if values.size < 2 or not numpy.all(numpy.isfinite(values)):
        raise SummaryError("too few finite values for a sigma")
    return {"mean": float(values.mean()), "sigma": float(values.std(ddof=1))}


def breakdown(samples):
    """Each term's mean and sigma over the samples at pix 0.7 V (conversion 0), and each group's."""
    terms = {name: spread([s["terms_mv"][0][name] for s in samples]) for name in samples[0]["terms_mv"][0]}
    groups = {group: spread([sum(s["terms_mv"][0][n] for n in names) for s in samples])
              for group, names in GROUPS.items()}
    model_trip = spread([s["model"]["trip_mv"] for s in samples])
    transistor_trip = spread([s["transistors"]["trip_mv"] for s in samples])
    return terms, groups, model_trip, transistor_trip


def agreement(name, result):
    model, transistors = result["model"], result["transistors"]
    error = result["shift_error_mv"]
    verdict = "met" if abs(error) <= LIMIT_MV else "MISSED"
    return (f"{name:12s} model {model['shift50_mv']:+7.3f} {model['shift100_mv']:+7.3f}   transistors "
            f"{transistors['shift50_mv']:+7.3f} {transistors['shift100_mv']:+7.3f}   error {error:+7.3f} mV  {verdict}")


def conversion_summary(corners, samples, terms):
    tt = corners["tt"]["noise_uv"]["27"]
    return {
        "source": "model bench on the extracted core, tt, 10 mismatch samples (make model)",
        "corner": "tt", "lsb_mv": 1.0, "step_ns": 100, "strobe_after_step_ns": 80,
        "tau_ns": corners["tt"]["tau_ns"],
        "conversion_gain": spread([s["conversion_gain"] for s in samples]),
        "terms_mv": {name: terms[name] for name in OFFSET_TERMS},
        "noise_mv": {"thermal": tt["thermal"] / 1e3, "frozen": tt["frozen"] / 1e3},
    }


def plot(corners, samples, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(7.5, 4.2), dpi=120)
    for key, marker in (("shift50_mv", "o"), ("shift100_mv", "s")):
        x = [s["transistors"][key] for s in samples]
        y = [s["model"][key] for s in samples]
        axes.plot(x, y, marker, label=f"{key[5:-3]} mV offset, 10 samples (tt)", mfc="none")
        x = [c["transistors"][key] for c in corners.values()]
        y = [c["model"][key] for c in corners.values()]
        axes.plot(x, y, marker, label=f"{key[5:-3]} mV offset, corners", color="black", ms=4)
    every = [v for s in list(samples) + list(corners.values()) for k in ("shift50_mv", "shift100_mv")
             for v in (s["transistors"][k], s["model"][k])]
    low, high = min(every) - 0.4, max(every) + 0.4
    line = numpy.array([low, high])
    axes.plot(line, line, color="grey", lw=0.8)
    axes.fill_between(line, line - LIMIT_MV, line + LIMIT_MV, color="grey", alpha=0.15, label="+-0.3 mV")
    axes.set_xlabel("trip shift, extracted transistors (mV)")
    axes.set_ylabel("trip shift, model (mV)")
    axes.set_title("Model against transistors, same sample (make model, bench model)", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def report(corners, samples):
    terms, groups, model_trip, transistor_trip = breakdown(samples)
    lines = ["== agreement: model less transistors, trip shift at 50 and 100 mV of offset"]
    lines += [agreement(name, result) for name, result in corners.items()]
    lines += [agreement(f"sample {n}", result) for n, result in enumerate(samples, start=1)]
    lines += ["", "== trip at pix 0.7 V over 10 samples (mV): mean, sigma",
              f"model        {model_trip['mean']:+.3f}  {model_trip['sigma']:.3f}",
              f"transistors  {transistor_trip['mean']:+.3f}  {transistor_trip['sigma']:.3f}",
              "", "== trip-sigma breakdown (model terms, mV): mean, sigma"]
    lines += [f"{group:28s} {value['mean']:+.3f}  {value['sigma']:.3f}" for group, value in groups.items()]
    root_sum = math.sqrt(sum(v["sigma"] ** 2 for v in groups.values()))
    lines += [f"{'root sum of squares':28s}         {root_sum:.3f}", "",
              "== noise, ramp-referred (uV rms): thermal (.noise estimate), frozen kT/C, total"]
    for name, result in corners.items():
        for celsius, noise in result["noise_uv"].items():
            lines.append(f"{name:8s} {celsius} C  {noise['thermal']:6.1f}  {noise['frozen']:6.1f} "
                         f"(auto-zero {noise['frozen_az']:.1f}, S1 {noise['frozen_s1']:.1f})  {noise['total']:6.1f}")
    return "\n".join(lines), terms


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        corners, samples = runs(argv[1])
        text, terms = report(corners, samples)
        Path(argv[2]).write_text(json.dumps(conversion_summary(corners, samples, terms), indent=1))
        plot(corners, samples, argv[3])
    except SummaryError as error:
        print(f"summary.py: {error}", file=sys.stderr)
        return 1
    print(text)
    missed = [r for r in list(corners.values()) + samples if abs(r["shift_error_mv"]) > LIMIT_MV]
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
