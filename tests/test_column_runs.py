import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

HERE = Path(__file__).parent
sys.path.insert(0, str(HERE.parent / "benches"))
import column_runs  # noqa: E402

DVDD = 1.8
SCRIPT = str(HERE.parent / "benches/column_runs.py")


def levels(code=17, vsig=0.7, ovr=0.0, low=0.5, high=1.2):
    """One conversion's levels: the window starts 16.5 steps of 1 mV below the ideal trip."""
    start = 0.5 + 1.7 - vsig - 0.0165
    found = {"vrst_v": 1.7, "vsig_v": vsig, "r0_v": 0.5, "ramp_first_v": start, "ramp_last_v": start + 0.031,
             "done_v": DVDD, "ovr_v": ovr, "latch_in_min": low, "latch_in_max": high, "latch_im_min": 0.6, "latch_im_max": 0.9}
    return found | {f"c{bit}_v": DVDD * (code >> bit & 1) for bit in range(10)}


def log(found, suffix=""):
    return "\n".join(f"{name}{suffix} = {value}" for name, value in found.items())


def run(argv, folder, env=None):
    return subprocess.run([sys.executable, SCRIPT, *argv], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_DVDD": str(DVDD)} | (env or {}))


# BACK TO BACK

def backtoback(bright, dark):
    return log(levels(bright, 0.7), "_1") + "\n" + log(levels(dark, 1.7), "_2") + "\nvrst_v = 0.3\nc0_v = 1.8\n"


def test_each_conversion_keeps_its_own_code():
    result = column_runs.backtoback_figures(backtoback(17, 15), DVDD)
    assert (result["code_error_1_lsb"], result["code_error_2_lsb"]) == (0, -2)
    result = column_runs.backtoback_figures(backtoback(15, 17), DVDD)
    assert (result["code_error_1_lsb"], result["code_error_2_lsb"]) == (-2, 0)
    assert result["ideal_code_2"] == 17


def test_backtoback_latch_margin_takes_the_worse_conversion_either_way():
    first = log(levels(17, 0.7, low=0.3), "_1") + "\n" + log(levels(17, 1.7, high=1.55), "_2")
    second = log(levels(17, 0.7, high=1.55), "_1") + "\n" + log(levels(17, 1.7, low=0.3), "_2")
    for text in (first, second):
        assert column_runs.backtoback_figures(text, DVDD)["latch_in_margin_v"] == pytest.approx(0.25)


def test_backtoback_missing_and_garbled_fail(tmp_path):
    text = "\n".join(line for line in backtoback(17, 17).splitlines() if not line.startswith("c3_v_2"))
    with pytest.raises(ValueError):
        column_runs.backtoback_figures(text, DVDD)
    with pytest.raises(ValueError):
        column_runs.backtoback_figures((HERE / "cases/backtoback_garbled/run.log").read_text(), DVDD)
    assert run(["backtoback"], tmp_path).returncode != 0


def test_backtoback_script_prints_both(tmp_path):
    (tmp_path / "run.log").write_text(backtoback(18, 16))
    done = run(["backtoback"], tmp_path)
    assert done.returncode == 0
    assert "code_error_1_lsb = 1" in done.stdout and "code_error_2_lsb = -1" in done.stdout


# OUT OF RANGE

def outofrange(code=17, ovr=0.0, vsig=0.6, prst=0.4e-3, psig=-2e-3, low=0.5, high=1.2):
    return log(levels(code, vsig, ovr, low, high)) + f"\nprst_settle = {prst}\npsig_settle = {psig}\npsig_first_strobe = 0.0\n"


def test_overrange_result_counts_as_right():
    result = column_runs.outofrange_figures(outofrange(1023, ovr=DVDD), DVDD)
    assert result["overrange"] == 1 and result["range_error_lsb"] == 0


def test_1023_without_the_flag_is_an_error():
    result = column_runs.outofrange_figures(outofrange(1023, ovr=0.0), DVDD)
    assert result["overrange"] == 0 and result["range_error_lsb"] == 1023 - 17


def test_code_error_sign():
    assert column_runs.outofrange_figures(outofrange(20), DVDD)["range_error_lsb"] == 3
    assert column_runs.outofrange_figures(outofrange(14), DVDD)["range_error_lsb"] == -3


def test_plates_in_millivolts():
    result = column_runs.outofrange_figures(outofrange(), DVDD)
    assert result["prst_settle_mv"] == pytest.approx(0.4)
    assert result["psig_settle_mv"] == pytest.approx(-2.0)


def test_latch_margin_takes_the_nearer_rail_either_way():
    assert column_runs.outofrange_figures(outofrange(low=0.25, high=1.5), DVDD)["latch_in_margin_v"] == pytest.approx(0.25)
    assert column_runs.outofrange_figures(outofrange(low=0.35, high=1.65), DVDD)["latch_in_margin_v"] == pytest.approx(0.15)


def test_outofrange_missing_plate_fails():
    text = "\n".join(line for line in outofrange().splitlines() if not line.startswith("prst_settle"))
    with pytest.raises(ValueError):
        column_runs.outofrange_figures(text, DVDD)


# HOLD

S1_OPEN = 4725.2e-9


def hold_run(trip_mv=1000.3, gain=10.0, steps=40, slope=0.1, code=17, start=0.5 + 1.0 - 0.0165, preamp_mv=1000.1):
    """A made-up run: strobes every 100 ns from 5085 ns, a staircase of 1 mV per strobe, latch
    inputs that differ by gain x (ramp - trip), preamp outputs that differ by -3 gain x
    (ramp - its own trip), and a held plate drifting slope mV per us."""
    time = numpy.arange(0, 5085e-9 + steps * 100e-9 + 50e-9, 1e-9)
    index = numpy.clip(numpy.floor((time - 5007e-9) / 100e-9), 0, steps - 1)
    ramp = numpy.where(time < 5007e-9, 0.5, start + 1e-3 * index)
    phase = (time - 5085e-9) % 100e-9
    en = numpy.where((time >= 5085e-9) & (phase < 20e-9), DVDD, 0.0)
    difference = gain * (ramp - 0.5 - trip_mv * 1e-3)
    output = -3 * gain * (ramp - 0.5 - preamp_mv * 1e-3)
    plate = 1.7 + slope * 1e3 * numpy.maximum(time - S1_OPEN, 0)
    columns = {"time": time, "v(en)": en, "v(ramp)": ramp, "odiff": output, "ldiff": difference, "prst": plate}
    found = levels(code) | {"ramp_first_v": start, "ramp_last_v": start + 0.031}
    return columns, log(found) + f"\ns1_open = {S1_OPEN}\n"


def test_hold_trip_known():
    result = column_runs.hold_figures(*hold_run(), DVDD)
    assert result["trip_mv"] == pytest.approx(1000.3, abs=0.01)
    assert result["trip_error_mv"] == pytest.approx(0.3, abs=0.01)
    assert result["crossing_step"] == 17
    assert result["preamp_trip_mv"] == pytest.approx(1000.1, abs=0.01)
    # At the preamp's own trip the latch inputs still differ by 10 x (1000.1 - 1000.3) mV.
    assert result["latch_offset_mv"] == pytest.approx(-2.0, abs=0.01)
    assert column_runs.hold_figures(*hold_run(trip_mv=1000.1, preamp_mv=1000.3), DVDD)["latch_offset_mv"] == pytest.approx(2.0, abs=0.01)


def test_hold_trip_either_sign_of_the_difference():
    assert column_runs.hold_figures(*hold_run(gain=-10.0), DVDD)["trip_mv"] == pytest.approx(1000.3, abs=0.01)


def test_hold_trip_follows_the_step_size():
    # Steps of 2 mV from the same start: the crossing comes at step 9, the trip stays put.
    columns, text = hold_run(trip_mv=1000.3)
    columns["v(ramp)"] = numpy.where(columns["time"] < 5007e-9, 0.5, 0.5 + 0.9835 + 2 * (columns["v(ramp)"] - 0.5 - 0.9835))
    columns["ldiff"] = 10.0 * (columns["v(ramp)"] - 1.5003)
    result = column_runs.hold_figures(columns, text, DVDD)
    assert result["crossing_step"] == 9 and result["trip_mv"] == pytest.approx(1000.3, abs=0.01)


def test_hold_drift_over_the_hold():
    result = column_runs.hold_figures(*hold_run(slope=0.1), DVDD)
    # The crossing strobe is number 17, at 6785 ns less 1 ns; the hold starts 8 ns after S1.
    hold = 6784e-9 - S1_OPEN - 8e-9
    assert result["hold_us"] == pytest.approx(hold * 1e6, abs=2e-3)
    assert result["prst_drift_mv"] == pytest.approx(0.1 * hold * 1e6, rel=1e-3)
    assert column_runs.hold_figures(*hold_run(slope=-0.1), DVDD)["prst_drift_mv"] < 0


def test_hold_without_a_crossing_fails():
    with pytest.raises(ValueError):
        column_runs.hold_figures(*hold_run(trip_mv=1100), DVDD)


def test_hold_garbled_table_fails(tmp_path):
    with pytest.raises(ValueError):
        column_runs.read_hold(HERE / "cases/hold_garbled/hold.txt")
    with pytest.raises(ValueError):
        column_runs.read_hold(tmp_path / "hold.txt")
    (tmp_path / "run.log").write_text(hold_run()[1])
    assert run(["hold"], tmp_path).returncode != 0


# COMPARE

def test_compare_difference_either_order():
    long = {"trip_mv": 1000.25, "trip_error_mv": 0.25, "preamp_trip_mv": 999.9, "prst_drift_mv": 0.1}
    window = {"trip_mv": 1000.10, "trip_error_mv": 0.10, "preamp_trip_mv": 1000.0, "prst_drift_mv": 0.0}
    assert column_runs.compare(long, window)["trip_difference_mv"] == pytest.approx(0.15)
    assert column_runs.compare(window, long)["trip_difference_mv"] == pytest.approx(-0.15)
    assert column_runs.compare(long, window)["preamp_trip_difference_mv"] == pytest.approx(-0.1)
    assert column_runs.compare(long, window)["within_limit"] == 1
    assert column_runs.compare(long | {"trip_mv": 1000.4}, window)["within_limit"] == 0


def test_compare_script(tmp_path):
    for name, trip in (("long", 1000.35), ("window", 1000.10)):
        (tmp_path / name).mkdir()
        (tmp_path / name / "post.log").write_text(f"trip_mv = {trip}\ntrip_error_mv = 0\npreamp_trip_mv = 0\nprst_drift_mv = 0\n")
    beyond = run(["compare", str(tmp_path / "long"), str(tmp_path / "window")], tmp_path)
    assert beyond.returncode == 1 and "trip_difference_mv = 0.25" in beyond.stdout
    (tmp_path / "window" / "post.log").write_text("trip_mv = 1000.2\ntrip_error_mv = 0\n")
    assert run(["compare", str(tmp_path / "long"), str(tmp_path / "window")], tmp_path).returncode == 1
    (tmp_path / "window" / "post.log").write_text("trip_mv = 1000.2\ntrip_error_mv = 0\npreamp_trip_mv = 0\nprst_drift_mv = 0\n")
    within = run(["compare", str(tmp_path / "long"), str(tmp_path / "window")], tmp_path)
    assert within.returncode == 0 and "within_limit = 1" in within.stdout
