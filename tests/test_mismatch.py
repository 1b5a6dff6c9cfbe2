"""benches/mismatch.py on trip-bench sample folders with known figures.

The cases in tests/cases/mismatch_* are written by `python3 tests/test_mismatch.py`.
"""
import csv
import statistics
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).parent
CASES = HERE / "cases"
sys.path.insert(0, str(HERE.parent / "benches"))
import mismatch  # noqa: E402

# seed: (trip_mv, shift50_mv); the folders' numbers differ from the seeds on purpose
GOOD = {3: (0.5, 0.2), 1: (-0.3, -0.9), 4: (1.1, 0.4), 2: (0.1, 0.6)}
# Eleven trips at +-0.1 mV and seed 7 at -1.0 mV: 9.66 sigma of the others (mean +0.0091, sigma
# 0.1044), so the others' own sigma names it, where that of all twelve (0.308) gives only 3.0.
OUTLYING = {seed: (-1.0 if seed == 7 else 0.1 * (-1) ** seed, 0.0) for seed in range(1, 13)}
EXTRACTED = "* The cells of bench trip\n* core, extracted by Magic\n.subckt core outp outm\nX0 a b c d nfet\n.ends\n"
SCHEMATIC = ".subckt core outp outm\nxpreamp outp outm preamp\n.ends\n.subckt preamp outp outm\n.ends\n"


def post_log(trip, shift):
    return f"trip_mv = {trip}\nshift50_mv = {shift}\nshift100_mv = {2 * shift}\n"


def write_sample(folder, seed, text, cells=EXTRACTED):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(f"* trip\n.option seed={seed} reltol=1e-4\n.temp 27\n.include cells.spice\n")
    (folder / "cells.spice").write_text(cells)
    (folder / "post.log").write_text(text)


def write_cases():
    for number, (seed, (trip, shift)) in enumerate(GOOD.items(), start=1):
        write_sample(CASES / "mismatch_good" / f"tt_sample_{number}", seed, post_log(trip, shift))
    write_sample(CASES / "mismatch_garbled" / "tt_sample_1", 1, post_log(0.2, 0.1))
    write_sample(CASES / "mismatch_garbled" / "tt_sample_2", 2, "trip_mv = 0.31\nshift50_mv = 0.4x1\n")
    write_sample(CASES / "mismatch_twosamples" / "tt_sample_1", 1, post_log(0.2, 0.1))
    write_sample(CASES / "mismatch_twosamples" / "tt_sample_2", 2, post_log(0.3, 0.1))
    write_sample(CASES / "mismatch_nan" / "tt_sample_1", 1, post_log(0.2, 0.1))
    write_sample(CASES / "mismatch_nan" / "tt_sample_2", 2, post_log("nan", 0.1))
    write_sample(CASES / "mismatch_twin" / "tt_sample_1", 1, post_log(0.2, 0.1))
    write_sample(CASES / "mismatch_twin" / "tt_sample_2", 1, post_log(0.3, 0.2))
    write_sample(CASES / "mismatch_noseed" / "tt_sample_1", 1, post_log(0.2, 0.1))
    (CASES / "mismatch_noseed" / "tt_sample_1" / "run.sp").write_text("* trip\n.option reltol=1e-4\n")
    write_sample(CASES / "mismatch_noseed" / "tt_sample_2", 2, post_log(0.3, 0.2))
    write_sample(CASES / "mismatch_missing" / "tt_sample_1", 1, post_log(0.2, 0.1))
    write_sample(CASES / "mismatch_missing" / "tt_sample_2", 2, "staircase.py: q never went high in the window: the trip lies above it\n")
    for seed, (trip, shift) in OUTLYING.items():
        write_sample(CASES / "mismatch_outlier" / f"ss_cold_sample_{seed}", seed, post_log(trip, shift), SCHEMATIC)
    write_sample(CASES / "mismatch_corners" / "tt_sample_1", 1, post_log(0.2, 0.1))
    write_sample(CASES / "mismatch_corners" / "ff_hot_sample_1", 2, post_log(0.3, 0.2))
    write_sample(CASES / "mismatch_corners" / "ff_hot_sample_2", 3, post_log(0.1, 0.2))
    write_sample(CASES / "mismatch_netlists" / "tt_sample_1", 1, post_log(0.2, 0.1))
    write_sample(CASES / "mismatch_netlists" / "tt_sample_2", 2, post_log(0.3, 0.2), SCHEMATIC)
    write_sample(CASES / "mismatch_netlists" / "tt_sample_3", 3, post_log(0.1, 0.2))


def run(folder, samples, tmp_path):
    return mismatch.main(["mismatch.py", "--samples", str(samples), str(CASES / folder), str(tmp_path / "trip.csv"), str(tmp_path / "trip.png")])


def test_known_answer():
    found = mismatch.read_run(CASES / "mismatch_good", 4)
    assert [seed for seed, _ in found] == [1, 2, 3, 4]
    trip = mismatch.summary(found, "trip_mv")
    assert trip["mean"] == pytest.approx(0.35, abs=1e-9)
    assert trip["sigma"] == pytest.approx(0.597216, abs=1e-5)
    assert (trip["worst"], trip["worst_seed"]) == (1.1, 4)
    shift = mismatch.summary(found, "shift50_mv", centre=0.0)
    assert shift["mean"] == pytest.approx(0.075, abs=1e-9)
    assert shift["sigma"] == pytest.approx(0.670199, abs=1e-5)
    assert (shift["low"], shift["high"]) == pytest.approx((0.075 - 3 * 0.670199, 0.075 + 3 * 0.670199), abs=1e-4)
    assert (shift["worst"], shift["worst_seed"]) == (-0.9, 1)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    found = [(1, {"trip_mv": 0.0, "shift50_mv": 0.3}), (2, {"trip_mv": 2.0, "shift50_mv": -1.2}),
             (3, {"trip_mv": 0.4, "shift50_mv": 1.1})][::order]
    shift = mismatch.summary(found, "shift50_mv", centre=0.0)
    assert (shift["worst"], shift["worst_seed"]) == (-1.2, 2)
    trip = mismatch.summary(found, "trip_mv")
    assert (trip["worst"], trip["worst_seed"]) == (2.0, 2)


def test_worst_about_the_mean_not_zero():
    # Far from zero but near the mean, against near zero but far below the mean.
    found = [(1, {"trip_mv": 5.0, "shift50_mv": 0}), (2, {"trip_mv": 5.2, "shift50_mv": 0}),
             (3, {"trip_mv": 4.8, "shift50_mv": 0}), (4, {"trip_mv": 1.0, "shift50_mv": 0})]
    assert mismatch.summary(found, "trip_mv")["worst_seed"] == 4
    assert mismatch.summary(found[::-1], "trip_mv")["worst_seed"] == 4


def test_table_by_seed(tmp_path):
    found = mismatch.read_run(CASES / "mismatch_good", 4)
    mismatch.write_table(found, tmp_path / "trip.csv")
    with open(tmp_path / "trip.csv") as handle:
        rows = list(csv.reader(handle))
    assert rows[0] == ["seed", "trip_mv", "shift50_mv"]
    assert [(int(seed), float(trip), float(shift)) for seed, trip, shift in rows[1:]] == [
        (seed, *GOOD[seed]) for seed in sorted(GOOD)]


def test_whole_record(tmp_path, capsys):
    assert run("mismatch_good", 4, tmp_path) == 0
    lines = capsys.readouterr().out.splitlines()
    printed = dict(line.split(" = ") for line in lines if " = " in line)
    assert float(printed["trip_mv_sigma"]) == pytest.approx(statistics.stdev(trip for trip, _ in GOOD.values()), abs=1e-5)
    assert printed["shift50_mv_worst_seed"] == "1"
    assert (printed["corner"], printed["netlist"]) == ("tt", "extracted")
    assert printed["trip_mv_beyond_4_sigma"] == "0"
    listed = lines[lines.index("seed trip_mv shift50_mv") + 1:]
    assert [tuple(float(word) for word in line.split()) for line in listed] == [
        (seed, *GOOD[seed]) for seed in sorted(GOOD)]
    assert (tmp_path / "trip.png").stat().st_size > 1000


def test_outlier_known_answer():
    found = sorted(OUTLYING.items())
    found = [(seed, {"trip_mv": trip, "shift50_mv": shift}) for seed, (trip, shift) in found]
    named = mismatch.outliers(found, "trip_mv")
    assert [(seed, value) for seed, value, _ in named] == [(7, -1.0)]
    assert named[0][2] == pytest.approx(-9.66, abs=0.01)
    assert mismatch.outliers(found, "trip_mv", limit=10) == []
    # against the sigma of all twelve it is 3.0 sigma, and would not be named
    everything = [trip for trip, _ in OUTLYING.values()]
    assert abs(-1.0 - statistics.fmean(everything)) / statistics.stdev(everything) < 4


@pytest.mark.parametrize("order", [1, -1])
def test_outliers_in_both_orders(order):
    # two outliers of unequal size and sign among sixty samples: the farther one first
    values = [0.05 * (-1) ** seed for seed in range(1, 59)] + [1.2, -1.4]
    found = [(seed, {"trip_mv": value, "shift50_mv": 0.0}) for seed, value in enumerate(values, start=1)][::order]
    named = mismatch.outliers(found, "trip_mv")
    assert [(seed, value) for seed, value, _ in named] == [(60, -1.4), (59, 1.2)]
    assert named[0][2] < 0 < named[1][2]


def test_outlier_record(tmp_path, capsys):
    assert run("mismatch_outlier", 12, tmp_path) == 0
    out = capsys.readouterr().out
    assert "corner = ss_cold" in out and "netlist = schematic" in out
    assert "trip_mv_beyond_4_sigma = 1" in out
    assert "outlier: trip_mv of seed 7 is -1.0000 mV, -9.66 sigma of the others" in out


def test_mixed_runs_fail(tmp_path, capsys):
    assert run("mismatch_corners", 3, tmp_path) == 1
    assert "samples of 2 corners" in capsys.readouterr().err
    assert run("mismatch_netlists", 3, tmp_path) == 1
    assert "both netlists" in capsys.readouterr().err


def test_too_few_samples_fail(tmp_path, capsys):
    assert run("mismatch_twosamples", 2, tmp_path) == 1
    assert "three samples or more" in capsys.readouterr().err


def test_garbled_figure_fails(tmp_path):
    assert run("mismatch_garbled", 2, tmp_path) == 1
    assert run("mismatch_nan", 2, tmp_path) == 1
    assert not (tmp_path / "trip.csv").exists()


def test_missing_figure_fails(tmp_path, capsys):
    assert run("mismatch_missing", 2, tmp_path) == 1
    assert "gives no trip_mv, shift50_mv" in capsys.readouterr().err


def test_seed_garbled_fails(tmp_path):
    assert run("mismatch_twin", 2, tmp_path) == 1
    assert run("mismatch_noseed", 2, tmp_path) == 1


def test_missing_sample_fails(tmp_path):
    assert run("mismatch_good", 5, tmp_path) == 1
    assert run("mismatch_absent", 4, tmp_path) == 1


if __name__ == "__main__":
    write_cases()
