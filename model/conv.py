"""Usage: conv.py SUMMARY --json PATH --inl-dnl PNG --transfer PNG [--column-runs DIR] [--columns N] [--seed S] [--per-lsb M]: the model's 10-bit conversion over many columns."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import column  # noqa: E402
from model import trip  # noqa: E402

BITS = 10
CODES = 1 << BITS
TOP = CODES - 1
# The ramp sits at its parked level R0 at strobe 0 and reaches R0 + lsb at strobe 1, as the
# whole-column bench's ideal code ceil(cds / step) assumes.
PEDESTAL_LSB = 0.0
VRESET = 1.7
# pixel levels 1.7 V down to 0.7 V
RANGE_MV = 1000.0
FPN_LEVELS_MV = (0.0, 500.0, 1000.0)
# the sweep reaches this far past each column's outermost noise-free transitions
MARGIN_SIGMAS = 6.0
MARGIN_LSB = 2.0
CHUNK = 50
COLUMNS = 1000
SEED = 1
PER_LSB = 8


class SummaryError(Exception):
    pass


# SUMMARY
def number(value, where, low=None, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SummaryError(f"{where} is not a finite number: {value!r}")
    if positive and not value > 0:
        raise SummaryError(f"{where} is not positive: {value!r}")
    if low is not None and value < low:
        raise SummaryError(f"{where} is below {low}: {value!r}")
    return float(value)


def spread(value, where):
    if not isinstance(value, dict) or set(value) != {"mean", "sigma"}:
        raise SummaryError(f"{where} is not {{mean, sigma}}: {value!r}")
    return {"mean": number(value["mean"], f"{where}.mean"), "sigma": number(value["sigma"], f"{where}.sigma", low=0.0)}


def read_summary(path):
    """The model bench's summary, checked: every field present and a finite number of the right sign."""
    path = Path(path)
    if not path.is_file():
        raise SummaryError(f"{path}: missing")
    try:
        data = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise SummaryError(f"{path}: not JSON: {error}") from None
    if not isinstance(data, dict):
        raise SummaryError(f"{path}: not a JSON object")
    wanted = ["source", "corner", "lsb_mv", "step_ns", "strobe_after_step_ns", "tau_ns",
              "conversion_gain", "terms_mv", "noise_mv"]
    if missing := [name for name in wanted if name not in data]:
        raise SummaryError(f"{path}: no {', '.join(missing)}")
    try:
        for name in ("source", "corner"):
            if not isinstance(data[name], str) or not data[name].strip():
                raise SummaryError(f"{name} is not a text")
        summary = {"source": data["source"], "corner": data["corner"]}
        for name in ("lsb_mv", "step_ns", "strobe_after_step_ns", "tau_ns"):
            summary[name] = number(data[name], name, positive=True)
        if summary["strobe_after_step_ns"] >= summary["step_ns"]:
            raise SummaryError("strobe_after_step_ns is not inside the step")
        summary["conversion_gain"] = spread(data["conversion_gain"], "conversion_gain")
        if not summary["conversion_gain"]["mean"] > 0:
            raise SummaryError("conversion_gain.mean is not positive")
        terms = data["terms_mv"]
        if not isinstance(terms, dict) or not terms:
            raise SummaryError("terms_mv holds no terms")
        summary["terms_mv"] = {name: spread(terms[name], f"terms_mv.{name}") for name in sorted(terms)}
        noise = data["noise_mv"]
        if not isinstance(noise, dict) or set(noise) != {"thermal", "frozen"}:
            raise SummaryError(f"noise_mv is not {{thermal, frozen}}: {noise!r}")
        summary["noise_mv"] = {name: number(noise[name], f"noise_mv.{name}", low=0.0) for name in noise}
    except SummaryError as error:
        raise SummaryError(f"{path}: {error}") from None
    return summary


# MODEL
# trip = gain * cds + sum of offset terms + noise draw, ramp-referred, relative to R0
# code = first k with pedestal + k * lsb - lag >= trip, k = 0..1023; none: 1023 and overrange
def lag_mv(summary):
    """The preamp output is this far short of the staircase at each strobe: the model's own
    single-pole lag behind a staircase of 1 LSB steps."""
    return trip.staircase_lag(summary["lsb_mv"], summary["tau_ns"], summary["strobe_after_step_ns"],
                              summary["step_ns"])


def noise_sigma_mv(summary):
    return math.hypot(summary["noise_mv"]["thermal"], summary["noise_mv"]["frozen"])


def ramp_levels(lsb, lag):
    """Effective ramp at strobes 0 to 1023, relative to R0, as the comparator sees it."""
    return (PEDESTAL_LSB + numpy.arange(CODES)) * lsb - lag


def draw_columns(summary, count, rng):
    """Gain and summed offset (mV) of each column: the gain first, then the terms by name."""
    gain = summary["conversion_gain"]
    gains = rng.normal(gain["mean"], gain["sigma"], count)
    offsets = numpy.zeros(count)
    for term in summary["terms_mv"].values():
        offsets += rng.normal(term["mean"], term["sigma"], count)
    return gains, offsets


def convert(trips, ramp):
    """Code of the first strobe whose effective ramp has reached the trip; none: 1023 and overrange."""
    first = numpy.searchsorted(ramp, trips, side="left")
    overrange = first > TOP
    return numpy.minimum(first, TOP), overrange


def sweep_range(gains, offsets, ramp, sigma, step):
    """Grid indices (of step) from below every column's first transition to above its last."""
    firsts = (ramp[0] - offsets) / gains
    lasts = (ramp[TOP] - offsets) / gains
    margin = (MARGIN_SIGMAS * sigma) / gains.min() + MARGIN_LSB * (ramp[1] - ramp[0])
    return math.floor((firsts.min() - margin) / step), math.ceil((lasts.max() + margin) / step)


def tally(codes, overrange, first_input, step):
    """Transitions T(1)..T(1023) and the count of each genuine code, per column (row).

    T(c) = first input + (conversions below c - 1/2) * step, which holds for a transfer that
    noise makes non-monotonic: for noise symmetric about zero its mean is the 50 % level.
    """
    rows = codes.shape[0]
    genuine = numpy.where(overrange, CODES, codes)
    index = genuine + (CODES + 1) * numpy.arange(rows)[:, None]
    histogram = numpy.bincount(index.ravel(), minlength=(CODES + 1) * rows).reshape(rows, CODES + 1)
    below = numpy.cumsum(histogram, axis=1)[:, :TOP]
    return first_input + (below - 0.5) * step, histogram[:, :CODES]


def sweep(gains, offsets, ramp, sigma, step, rng):
    """Conversions of each column at each input (cds, mV) on a grid of the given step: once
    without noise (static) and once with its noise draw (measured)."""
    low, high = sweep_range(gains, offsets, ramp, sigma, step)
    inputs = numpy.arange(low, high + 1) * step
    count = len(gains)
    result = {"inputs": inputs, "mean_code": numpy.zeros(len(inputs))}
    for kind in ("static", "measured"):
        result[kind] = {"transitions": numpy.empty((count, TOP)),
                        "counts": numpy.empty((count, CODES), dtype=numpy.int64)}
    for start in range(0, count, CHUNK):
        rows = slice(start, min(start + CHUNK, count))
        clean = gains[rows, None] * inputs[None, :] + offsets[rows, None]
        noisy = clean + rng.normal(0.0, sigma, clean.shape)
        for kind, trips in (("static", clean), ("measured", noisy)):
            codes, overrange = convert(trips, ramp)
            if not (numpy.all(codes[:, 0] == 0) and numpy.all(overrange[:, -1])):
                raise ValueError("the sweep does not reach from code 0 to overrange in every column")
            transitions, counts = tally(codes, overrange, inputs[0], step)
            result[kind]["transitions"][rows] = transitions
            result[kind]["counts"][rows] = counts
            if kind == "measured":
                result["mean_code"] += codes.sum(axis=0)
    result["mean_code"] /= count
    return result


# FIGURES
def linearity(transitions):
    """Endpoint INL and DNL in LSB from transitions T(1)..T(1023) (last axis).

    The line runs through T(1) and T(1023); its step W is the mean code width.
    INL(c) = (T(c) - line(c)) / W, c = 1..1023: positive where the code changes at a higher
    input than the line's, so the code is low there. DNL(c) = (T(c+1) - T(c)) / W - 1, c = 1..1022.
    """
    transitions = numpy.asarray(transitions, dtype=float)
    width = (transitions[..., -1] - transitions[..., 0]) / (TOP - 1)
    if numpy.any(width <= 0):
        raise ValueError("a column's last transition is not above its first")
    codes = numpy.arange(TOP)
    line = transitions[..., :1] + codes * width[..., None]
    inl = (transitions - line) / width[..., None]
    dnl = numpy.diff(transitions, axis=-1) / width[..., None] - 1
    return {"inl": inl, "dnl": dnl, "width": width}


def ideal_transitions(lsb):
    """T(c) of the ideal column: no gain error, offset, lag or noise."""
    return (PEDESTAL_LSB + numpy.arange(1, CODES) - 1) * lsb


def total_error(transitions, lsb):
    """Transition level less the ideal column's, in LSB, before any line is fitted."""
    return (transitions - ideal_transitions(lsb)) / lsb


def worst_column(error):
    """Index of the column of largest |error| over its codes; the first wins a tie."""
    return int(numpy.argmax(numpy.abs(error).max(axis=1)))


def span(values):
    return {"min": float(numpy.min(values)), "max": float(numpy.max(values))}


def sigma(values):
    return float(numpy.std(values, ddof=1)) if len(values) > 1 else 0.0


def fpn(gains, offsets, lsb):
    """Sigma across columns of the noise-free trip, ramp-referred, at fixed cds levels."""
    rows = []
    for level in FPN_LEVELS_MV:
        spread_mv = sigma(gains * level + offsets)
        rows.append({"cds_mv": level, "pixel_v": round(VRESET - level / 1000, 6),
                     "sigma_mv": spread_mv, "sigma_lsb": spread_mv / lsb})
    return rows


def kind_figures(sweep_kind, lsb):
    transitions = sweep_kind["transitions"]
    columns = linearity(transitions)
    mean = linearity(transitions.mean(axis=0))
    missing = (sweep_kind["counts"] == 0).sum(axis=1)
    return {
        "mean_column": {"inl_lsb": span(mean["inl"]), "dnl_lsb": span(mean["dnl"]),
                        "conversion_gain": float(lsb / mean["width"]),
                        "total_error_lsb": span(total_error(transitions.mean(axis=0), lsb))},
        "envelope": {"inl_lsb": span(columns["inl"]), "dnl_lsb": span(columns["dnl"])},
        "conversion_gain": {"mean": float(numpy.mean(lsb / columns["width"])), "sigma": sigma(lsb / columns["width"])},
        "missing_codes": {"columns_with_missing": int((missing > 0).sum()), "codes": int(missing.sum())},
        "_curves": {"mean": mean, "columns": columns, "missing": missing},
    }


def figures(summary, gains, offsets, result):
    lsb = summary["lsb_mv"]
    found = {
        "line": "endpoint: through each column's transitions to codes 1 and 1023",
        "inl_sign": "transition level less the line's, in LSB: positive where the code changes at a higher input, so the code is low there",
        "mean_column_is": "the mean over columns of each transition level",
    }
    static = kind_figures(result["static"], lsb)
    static["about"] = ("conversions without noise: for noise symmetric about zero these transitions are the "
                       "50 % levels; resolution one input step")
    measured = kind_figures(result["measured"], lsb)
    measured["about"] = ("one conversion a step with its noise draw, as a bench would measure it; "
                         "a missing code here is one that no conversion gave")
    found["static"], found["measured"] = static, measured
    middle = round(FPN_LEVELS_MV[1] / lsb)
    found["fpn"] = fpn(gains, offsets, lsb)
    found["fpn_measured"] = {
        "about": f"sigma across columns of the measured transition to code {middle + 1}, input-referred; "
                 "it holds the temporal noise of one conversion a step",
        "sigma_mv": sigma(result["measured"]["transitions"][:, middle])}
    error = total_error(result["static"]["transitions"], lsb)
    worst = worst_column(error)
    found["worst_column"] = {
        "about": "largest static |transition level less the ideal column's|",
        "index": worst, "total_error_lsb": span(error[worst]),
        "gain": float(gains[worst]), "offset_mv": float(offsets[worst]),
        "static_inl_lsb": span(static["_curves"]["columns"]["inl"][worst]),
        "static_dnl_lsb": span(static["_curves"]["columns"]["dnl"][worst]),
        "measured_inl_lsb": span(measured["_curves"]["columns"]["inl"][worst]),
        "measured_dnl_lsb": span(measured["_curves"]["columns"]["dnl"][worst]),
        "static_missing_codes": int(static["_curves"]["missing"][worst]),
    }
    return found


# COLUMN RUNS
DVDD = re.compile(r"^\.param\b.*?(?<![\w])dvdd\s*=\s*([-+0-9.eE]+)", re.I | re.M)


def read_netlist(path):
    if not path.is_file():
        raise ValueError(f"{path}: missing")
    text = path.read_text()
    if re.search(r"^\* core, extracted by ", text, re.M):
        return "extracted core"
    return "schematic core"


def read_column_run(folder):
    """Pixel cds (mV), the latching strobe's ramp level above R0 (mV) and the netlist of one
    whole-column run of the 32-step window."""
    values = DVDD.findall((folder / "run.sp").read_text()) if (folder / "run.sp").is_file() else []
    if len(set(values)) != 1:
        raise ValueError(f"{folder / 'run.sp'} gives no single dvdd")
    dvdd = float(values[0])
    levels = column.read_levels((folder / "run.log").read_text())
    result = column.figures(levels, dvdd)
    if levels["ovr_v"] > dvdd / 2:
        raise ValueError(f"{folder}: the window overranged, no strobe latched")
    step = (levels["ramp_last_v"] - levels["ramp_first_v"]) / (column.STEPS - 1)
    cds = 1e3 * (levels["vrst_v"] - levels["vsig_v"])
    level = 1e3 * (levels["ramp_first_v"] - levels["r0_v"] + result["code"] * step)
    return {"cds_mv": cds, "level_mv": level, "code_error_lsb": result["code_error_lsb"],
            "netlist": read_netlist(folder / "cells.spice"), "corner": folder.name.split("_fpn_")[0]}


def read_column_runs(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise ValueError(f"{folder}: no such folder")
    logs = sorted(folder.rglob("run.log"))
    if not logs:
        raise ValueError(f"{folder}: holds no run.log")
    runs = []
    for log in logs:
        try:
            runs.append(read_column_run(log.parent))
        except (OSError, ValueError) as error:
            raise ValueError(f"{log.parent}: {error}") from None
    if len({run["netlist"] for run in runs}) != 1:
        raise ValueError(f"{folder}: runs of different netlists")
    return runs


# PLOTS
def plot_linearity(static, measured, caption, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(9, 6), sharex=True)
    codes = numpy.arange(1, TOP + 1)
    for axis, name, x in ((top, "dnl", codes[:-1]), (bottom, "inl", codes)):
        for curves, shade, label in ((measured, "0.85", "envelope, one conversion a step with noise"),
                                     (static, "0.55", "envelope, static (noise-free)")):
            columns = curves["columns"][name]
            axis.fill_between(x, columns.min(axis=0), columns.max(axis=0), color=shade, linewidth=0,
                              label=f"{label}, {columns.shape[0]} columns")
        axis.plot(x, measured["mean"][name], color="tab:blue", linewidth=0.8, label="mean column, with noise")
        axis.set_ylabel(f"{name.upper()} (LSB)")
        axis.grid(True, linewidth=0.3)
    top.legend(loc="upper right", fontsize=7, ncol=3)
    bottom.set_xlabel("code")
    bottom.set_xlim(0, CODES)
    figure.suptitle(caption, fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def midway_error(result, lsb):
    """Inputs in the pixel range half a step below a strobe's level, as the 32-step window
    places its ideal trip, and the model's mean code less the ideal code there."""
    steps = result["inputs"] / lsb - PEDESTAL_LSB
    inside = (result["inputs"] >= 0) & (result["inputs"] <= RANGE_MV)
    midway = numpy.isclose(steps % 1, 0.5) & inside
    ideal = numpy.ceil(steps[midway])
    return result["inputs"][midway], result["mean_code"][midway] - ideal


def plot_transfer(result, lsb, runs, runs_caption, caption, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(9, 6), sharex=True, height_ratios=(2, 1))
    top.plot(VRESET - result["inputs"] / 1000, result["mean_code"], color="tab:blue", linewidth=1,
             label="model, mean over columns")
    inputs, error = midway_error(result, lsb)
    bottom.plot(VRESET - inputs / 1000, error, color="tab:blue", linewidth=0.6,
                label="model, mean over columns, at inputs midway between strobes")
    if runs:
        levels = [VRESET - run["cds_mv"] / 1000 for run in runs]
        top.plot(levels, [run["level_mv"] / lsb for run in runs], "o", color="tab:red", markersize=4,
                 label=runs_caption)
        bottom.plot(levels, [run["code_error_lsb"] for run in runs], "o", color="tab:red", markersize=4,
                    label="transistor level, its ideal trip midway between strobes")
    top.set_ylabel("code (ramp level at the\nlatching strobe, LSB above R0)")
    bottom.set_ylabel("code less ideal (LSB)")
    bottom.set_xlabel(f"pixel signal level for a {VRESET} V reset (V)")
    for axis, place in ((top, "upper right"), (bottom, "lower right")):
        axis.grid(True, linewidth=0.3)
        axis.legend(loc=place, fontsize=7)
    top.set_title(caption, fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def rounded(value):
    if isinstance(value, dict):
        return {key: rounded(item) for key, item in value.items()}
    if isinstance(value, list):
        return [rounded(item) for item in value]
    if isinstance(value, float):
        return float(f"{value:.6g}")
    return value


def main(argv):
    parser = argparse.ArgumentParser(prog="conv.py")
    parser.add_argument("summary")
    parser.add_argument("--json", required=True)
    parser.add_argument("--inl-dnl", required=True)
    parser.add_argument("--transfer", required=True)
    parser.add_argument("--column-runs")
    parser.add_argument("--columns", type=int, default=COLUMNS)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--per-lsb", type=int, default=PER_LSB)
    args = parser.parse_args(argv[1:])
    try:
        if args.columns < 2 or args.per_lsb < 2 or args.per_lsb % 2:
            raise ValueError("at least two columns and an even number of input steps a LSB")
        summary = read_summary(args.summary)
        runs = read_column_runs(args.column_runs) if args.column_runs is not None else []
        rng = numpy.random.default_rng(args.seed)
        gains, offsets = draw_columns(summary, args.columns, rng)
        lsb, lag, noise = summary["lsb_mv"], lag_mv(summary), noise_sigma_mv(summary)
        result = sweep(gains, offsets, ramp_levels(lsb, lag), noise, lsb / args.per_lsb, rng)
        found = figures(summary, gains, offsets, result)
    except (OSError, ValueError, SummaryError) as error:
        print(f"conv.py: {error}", file=sys.stderr)
        return 1

    run = (f"model/conv.py on {args.summary}: {args.columns} columns, seed {args.seed}, "
           f"{args.per_lsb} conversions a LSB")
    curves = {kind: found[kind].pop("_curves") for kind in ("static", "measured")}
    record = {"source": f"model: {run}", "summary_source": summary["source"], "corner": summary["corner"],
              "columns": args.columns, "seed": args.seed, "steps_per_lsb": args.per_lsb,
              "input_mv": span(result["inputs"]), "conversions": int(args.columns * len(result["inputs"])),
              "lag_mv": lag, "noise_sigma_mv": noise, "pedestal_lsb": PEDESTAL_LSB}
    record.update(found)
    Path(args.json).parent.mkdir(parents=True, exist_ok=True)
    Path(args.json).write_text(json.dumps(rounded(record), indent=1) + "\n")

    caption = f"model, {summary['corner']}: {run}\nfrom {summary['source']}"
    plot_linearity(curves["static"], curves["measured"], f"{caption}\nendpoint line", args.inl_dnl)
    runs_caption = ""
    if runs:
        corners = ", ".join(sorted({run["corner"] for run in runs}))
        runs_caption = (f"transistor level, {runs[0]['netlist']}, {corners}: {len(runs)} whole-column runs "
                        f"in {args.column_runs} (32-step window)")
    plot_transfer(result, summary["lsb_mv"], runs, runs_caption, caption, args.transfer)

    for kind in ("static", "measured"):
        figure = found[kind]
        print(f"{kind}_inl_lsb = {figure['envelope']['inl_lsb']['min']:.4g} to {figure['envelope']['inl_lsb']['max']:.4g} "
              f"(mean column {figure['mean_column']['inl_lsb']['min']:.4g} to {figure['mean_column']['inl_lsb']['max']:.4g})")
        print(f"{kind}_dnl_lsb = {figure['envelope']['dnl_lsb']['min']:.4g} to {figure['envelope']['dnl_lsb']['max']:.4g} "
              f"(mean column {figure['mean_column']['dnl_lsb']['min']:.4g} to {figure['mean_column']['dnl_lsb']['max']:.4g})")
        print(f"{kind}_missing_codes = {figure['missing_codes']['codes']} in {figure['missing_codes']['columns_with_missing']} columns")
    for row in found["fpn"]:
        print(f"fpn at pix {row['pixel_v']} V = {row['sigma_mv']:.4g} mV ({row['sigma_lsb']:.4g} LSB)")
    worst = found["worst_column"]
    print(f"worst_column = {worst['index']}, total error {worst['total_error_lsb']['min']:.4g} to {worst['total_error_lsb']['max']:.4g} LSB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
