"""model/conv.py: conversions of columns with known gain, offset, lag and noise."""
import importlib.util
import json
import math
from pathlib import Path

import numpy
import pytest

HERE = Path(__file__).parent
CASES = HERE / "cases"
spec = importlib.util.spec_from_file_location("conv", HERE.parent / "model" / "conv.py")
conv = importlib.util.module_from_spec(spec)
spec.loader.exec_module(conv)

STEP = 1 / 8
LSB = 1.0


def summary(**change):
    found = {"lsb_mv": LSB, "corner": "tt"}
    found.update(change)
    return found


def sweep(gains, offsets, lag=0.0, sigma=0.0, seed=1):
    gains, offsets = numpy.asarray(gains, dtype=float), numpy.asarray(offsets, dtype=float)
    return conv.sweep(gains, offsets, conv.ramp_levels(LSB, lag), sigma, STEP, numpy.random.default_rng(seed))


def figures(gains, offsets, **keywords):
    result = sweep(gains, offsets, **keywords)
    return conv.figures(summary(), numpy.asarray(gains, float), numpy.asarray(offsets, float), result), result


def test_ideal_code_is_the_column_bench_convention():
    ramp = conv.ramp_levels(LSB, 0.0)
    cds = numpy.array([-0.3, 0.0, 0.2, 1.0, 1.001, 499.5, 500.0, 1022.9, 1023.0, 1023.2])
    codes, overrange = conv.convert(cds, ramp)
    assert list(codes) == [0, 0, 1, 1, 2, 500, 500, 1023, 1023, 1023]
    assert list(overrange) == [False] * 9 + [True]
    assert all(code == max(0, math.ceil(x)) for code, x in zip(codes[:-1], cds[:-1]))


def test_ideal_column_has_no_error():
    found, result = figures([1.0, 1.0], [0.0, 0.0])
    for kind in ("static", "measured"):
        assert numpy.abs(found[kind]["_curves"]["columns"]["inl"]).max() < 1e-9
        assert numpy.abs(found[kind]["_curves"]["columns"]["dnl"]).max() < 1e-9
        assert found[kind]["missing_codes"] == {"columns_with_missing": 0, "codes": 0}
        assert found[kind]["mean_column"]["conversion_gain"] == pytest.approx(1.0, abs=1e-12)
    # a transition on a grid point reads as the middle of the step above it
    assert numpy.allclose(result["static"]["transitions"], numpy.arange(1023) + STEP / 2)
    assert numpy.all(result["static"]["counts"][:, 1:] == 8)


def test_gain_error_of_one_percent():
    found, result = figures([1.01], [0.0])
    static = found["static"]
    # a line through the end transitions absorbs a pure gain error: no INL beyond the step
    assert numpy.abs(static["_curves"]["columns"]["inl"]).max() <= STEP
    assert static["conversion_gain"]["mean"] == pytest.approx(1.01, abs=2e-4)
    # before any line: the codes come early, by 1 % of the code at the top
    error = conv.total_error(result["static"]["transitions"][0], LSB)
    assert error[-1] == pytest.approx(1022 / 1.01 - 1022, abs=STEP)
    assert error[-1] < -10
    assert error[511] == pytest.approx(511 / 1.01 - 511, abs=STEP)


def test_known_bow_gives_inl_of_its_size_and_sign():
    codes = numpy.arange(1023)
    bow = 0.4 * 4 * codes * (1022 - codes) / 1022 ** 2
    inl = conv.linearity(codes + bow)["inl"]
    assert inl.max() == pytest.approx(0.4, abs=1e-3)
    assert numpy.argmax(inl) == 511
    assert inl[0] == inl[-1] == 0
    dnl = conv.linearity(codes - bow)["dnl"]
    assert dnl[0] == pytest.approx(-0.4 * 4 / 1022, rel=1e-2)


def test_half_lsb_offset_moves_transitions_down():
    found, result = figures([1.0, 1.0], [0.0, 0.5])
    shift = result["static"]["transitions"][1] - result["static"]["transitions"][0]
    assert numpy.allclose(shift, -0.5)
    codes, _ = conv.convert(numpy.array([100.25, 100.75]) + 0.5, conv.ramp_levels(LSB, 0.0))
    assert list(codes) == [101, 102]


def test_lag_makes_codes_late():
    plain = sweep([1.0], [0.0])["static"]["transitions"]
    lagging = sweep([1.0], [0.0], lag=0.25)["static"]["transitions"]
    assert numpy.allclose(lagging - plain, -0.25)
    lag = math.exp(-80 / 45) / (1 - math.exp(-100 / 45))
    assert conv.lag_mv({"lsb_mv": 1.0, "strobe_after_step_ns": 80, "step_ns": 100, "tau_ns": 45.0}) == pytest.approx(lag)


def test_noise_sigma_and_unbiased_transitions():
    assert conv.noise_sigma_mv({"noise_mv": {"thermal": 0.3, "frozen": 0.4}}) == pytest.approx(0.5)
    result = sweep([1.0] * 40, [0.0] * 40, sigma=0.5)
    # noise centres each transition on its true level, where a grid point reads half a step high
    bias = result["measured"]["transitions"] - numpy.arange(1023)
    assert abs(bias.mean()) < 0.01
    assert (result["static"]["transitions"] - numpy.arange(1023)).mean() == pytest.approx(STEP / 2)
    spread = result["measured"]["transitions"].std(axis=0).mean()
    assert 0.1 < spread < 0.3


def test_fpn_of_known_columns():
    rows = conv.fpn(numpy.array([1.0, 1.0, 1.0]), numpy.array([-1.0, 0.0, 1.0]), LSB)
    assert [row["sigma_mv"] for row in rows] == pytest.approx([1.0, 1.0, 1.0])
    rows = conv.fpn(numpy.array([0.99, 1.0, 1.01]), numpy.zeros(3), LSB)
    assert [row["sigma_mv"] for row in rows] == pytest.approx([0.0, 5.0, 10.0])
    assert [row["pixel_v"] for row in rows] == [1.7, 1.2, 0.7]


@pytest.mark.parametrize("offsets, worst", [([3.0, 0.2, -0.4], 0), ([0.2, -0.4, 3.0], 2),
                                            ([0.2, -3.0, 0.4], 1), ([0.4, 0.2, -3.0], 2)])
def test_worst_column_in_both_orders(offsets, worst):
    found, _ = figures([1.0] * 3, offsets)
    assert found["worst_column"]["index"] == worst
    assert found["worst_column"]["offset_mv"] == offsets[worst]


def test_worst_column_by_gain():
    for gains, worst in (([1.0, 0.98, 1.01], 1), ([1.01, 1.0, 0.98], 2)):
        found, _ = figures(gains, [0.0] * 3)
        assert found["worst_column"]["index"] == worst


def test_summary_case_reads():
    found = conv.read_summary(CASES / "model_summary.json")
    assert found["conversion_gain"] == {"mean": 1.0002, "sigma": 0.0006}
    assert sorted(found["terms_mv"]) == ["coupling", "injection_az", "injection_s1", "latch", "pair", "residue"]


@pytest.mark.parametrize("name", ["model_summary_garbled.json", "model_summary_noterms.json",
                                  "model_summary_negative.json", "model_summary_text.json", "absent.json"])
def test_bad_summary_fails(tmp_path, name, capsys):
    out = tmp_path / "conv.json"
    status = conv.main(["conv.py", str(CASES / name), "--json", str(out), "--inl-dnl", str(tmp_path / "a.png"),
                        "--transfer", str(tmp_path / "b.png"), "--columns", "4"])
    assert status == 1
    assert name in capsys.readouterr().err
    assert not out.exists()


def run_case(tmp_path, *extra):
    out = tmp_path / "conv.json"
    status = conv.main(["conv.py", str(CASES / "model_summary.json"), "--json", str(out),
                        "--inl-dnl", str(tmp_path / "inl_dnl.png"), "--transfer", str(tmp_path / "transfer.png"),
                        "--columns", "20", *extra])
    return status, out


def test_case_end_to_end(tmp_path):
    status, out = run_case(tmp_path)
    assert status == 0
    record = json.loads(out.read_text())
    assert record["columns"] == 20 and record["seed"] == 1
    assert record["static"]["missing_codes"]["codes"] == 0
    assert abs(record["static"]["envelope"]["dnl_lsb"]["min"]) <= STEP + 1e-3
    assert record["lag_mv"] == pytest.approx(math.exp(-80 / 45) / (1 - math.exp(-100 / 45)), rel=1e-5)
    assert record["static"]["mean_column"]["conversion_gain"] == pytest.approx(1.0002, abs=1e-3)
    # mean offset of the terms plus the lag moves the first transition down by about 0.6 LSB
    assert record["static"]["mean_column"]["total_error_lsb"]["max"] == pytest.approx(-0.54, abs=0.3)
    assert (tmp_path / "inl_dnl.png").stat().st_size > 0 and (tmp_path / "transfer.png").stat().st_size > 0
    again = tmp_path / "again"
    again.mkdir()
    assert run_case(again)[0] == 0
    assert (again / "conv.json").read_text() == out.read_text()


def test_column_runs():
    runs = conv.read_column_runs(CASES / "conv_column_runs")
    by_cds = sorted(runs, key=lambda run: run["cds_mv"])
    assert [run["cds_mv"] for run in by_cds] == pytest.approx([500.0, 1000.0])
    assert [run["level_mv"] for run in by_cds] == pytest.approx([500.5, 1001.5])
    assert [run["code_error_lsb"] for run in by_cds] == [0, 1]
    assert {run["netlist"] for run in runs} == {"extracted core"}
    assert {run["corner"] for run in runs} == {"tt"}


@pytest.mark.parametrize("folder", ["conv_column_runs_garbled", "absent", "noise_density_white"])
def test_bad_column_runs_fail(tmp_path, folder, capsys):
    status, out = run_case(tmp_path, "--column-runs", str(CASES / folder))
    assert status == 1
    assert capsys.readouterr().err
    assert not out.exists()
