import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

HERE = Path(__file__).parent
sys.path.insert(0, str(HERE.parent / "benches"))
import staircase  # noqa: E402

TCONV = 13.2e-6
FINE = 0.05e-3


def table(trips_mv, steps=None, flip=None, delay=3e-9, centres=None):
    """Strobes of a made-up run: each conversion's ramp steps from 3 mV below its ideal trip
    (centres, 1.5 V unless given: a 1.0 V signal above 0.5 V), and q follows the ramp against
    the given trip."""
    count = len(trips_mv)
    steps = numpy.array(steps if steps is not None else [FINE] * count)
    centres = numpy.array(centres if centres is not None else [1.5] * count)
    time = numpy.arange(0, count * TCONV, 1e-9)
    en = numpy.where(((time % 100e-9) >= 80e-9) & ((time % TCONV) >= 1000e-9), 1.8, 0.0)
    number = numpy.minimum((time // TCONV).astype(int), count - 1)
    inside = time - number * TCONV
    step = steps[number]
    index = numpy.maximum(0, (inside - 1000e-9) // 100e-9)
    ramp = numpy.where(inside < 1000e-9, 0.5, centres[number] - 60 * step + step * index)
    trip = centres[number] + numpy.array(trips_mv)[number] * 1e-3
    strobe = numpy.floor((inside - 80e-9) / 100e-9) * 100e-9 + 80e-9
    decided = (inside - strobe >= delay) & (inside >= 1000e-9)
    high = decided & (numpy.interp(number * TCONV + strobe, time, ramp) > trip)
    if flip is not None:
        high = high ^ (numpy.abs(numpy.interp(number * TCONV + strobe, time, ramp) - flip) < 1e-7)
    q = numpy.where(high, 1.8, 0.0)
    return numpy.array([time, en, q, ramp])


def levels(offsets):
    """Levels of a made-up run whose conversion n carries offsets[n] (V) on both its levels."""
    found = {"tconv_ns": TCONV * 1e9}
    for n, offset in enumerate(offsets):
        found |= {f"vrst_{n}": 1.7 + offset, f"vsig_{n}": 0.7 + offset, f"r0_{n}": 0.5}
    return found


LEVELS = levels([0.0, 0.05, 0.1])
TRIP = levels([0.0, 0.05, 0.1, -0.05])


def test_trip_and_shifts_known():
    result = staircase.trip_figures(table([0.31, 0.52, 0.83]), LEVELS, 0.9)
    # Each trip lies within half a step of the drawn one.
    assert result["trip_mv"] == pytest.approx(0.31, abs=0.03)
    assert result["shift50_mv"] == pytest.approx(0.21, abs=0.05)
    assert result["shift100_mv"] == pytest.approx(0.52, abs=0.05)


def test_shift_sign_follows_order():
    result = staircase.trip_figures(table([0.8, 0.3, 0.1]), LEVELS, 0.9)
    assert result["shift50_mv"] == pytest.approx(-0.5, abs=0.05)
    assert result["shift100_mv"] == pytest.approx(-0.7, abs=0.05)


def test_both_signs_of_offset():
    # +50 mV shifts the trip +0.2 mV and -50 mV shifts it -0.4 mV: the row takes the larger.
    result = staircase.trip_figures(table([0.3, 0.5, 0.6, -0.1]), TRIP, 0.9)
    assert result["shift50p_mv"] == pytest.approx(0.2, abs=0.05)
    assert result["shift50n_mv"] == pytest.approx(-0.4, abs=0.05)
    assert result["shift50_mv"] == pytest.approx(-0.4, abs=0.05)
    assert result["shift100_mv"] == pytest.approx(0.3, abs=0.05)
    # The other way round, the positive shift is the larger.
    result = staircase.trip_figures(table([0.3, -0.2, 0.6, 0.4]), TRIP, 0.9)
    assert result["shift50_mv"] == pytest.approx(-0.5, abs=0.05)
    result = staircase.trip_figures(table([0.3, 0.9, 0.6, 0.1]), TRIP, 0.9)
    assert result["shift50_mv"] == pytest.approx(0.6, abs=0.05)


def test_offsets_are_read_from_the_levels():
    # The same trips with the last two conversions' offsets swapped swap their names.
    swapped = levels([0.0, 0.05, -0.05, 0.1])
    result = staircase.trip_figures(table([0.3, 0.5, 0.6, -0.1]), swapped, 0.9)
    assert result["shift50n_mv"] == pytest.approx(0.3, abs=0.05)
    assert result["shift100_mv"] == pytest.approx(-0.4, abs=0.05)


def test_offsets_off_the_grid_or_repeated_fail():
    with pytest.raises(ValueError):
        staircase.trip_figures(table([0.3, 0.3, 0.3, 0.3]), levels([0.0, 0.05, 0.1, -0.03]), 0.9)
    with pytest.raises(ValueError):
        staircase.trip_figures(table([0.3, 0.3, 0.3]), levels([0.0, 0.05, 0.05]), 0.9)
    # Reset and signal levels that carry different offsets.
    with pytest.raises(ValueError):
        staircase.trip_figures(table([0.3, 0.3, 0.3]), LEVELS | {"vsig_1": 0.8}, 0.9)
    # No +50 mV conversion.
    with pytest.raises(ValueError):
        staircase.trip_figures(table([0.3, 0.3]), levels([0.0, -0.05]), 0.9)


def test_conversion_gain_known():
    # Trips +0.4 mV at a 1.0 V signal and -0.2 mV at 0 V: the gain is 1 + 0.6 mV / 1 V.
    gain_levels = {"tconv_ns": TCONV * 1e9, "vrst_0": 1.7, "vsig_0": 0.7, "r0_0": 0.5,
                   "vrst_1": 1.7, "vsig_1": 1.7, "r0_1": 0.5}
    result = staircase.convgain_figures(table([0.4, -0.2], centres=[1.5, 0.5]), gain_levels, 0.9)
    assert result["static_trip_0_mv"] == pytest.approx(0.4, abs=0.03)
    assert result["static_trip_1_mv"] == pytest.approx(-0.2, abs=0.03)
    assert result["gain_error_pct"] == pytest.approx(0.06, abs=0.006)
    # The signals the other way round give the same gain; a gain below one gives its sign.
    reverse = gain_levels | {"vsig_0": 1.7, "vsig_1": 0.7}
    assert staircase.convgain_figures(table([-0.2, 0.4], centres=[0.5, 1.5]), reverse, 0.9)[
        "gain_error_pct"] == pytest.approx(0.06, abs=0.006)
    assert staircase.convgain_figures(table([-0.5, 0.4], centres=[1.5, 0.5]), gain_levels, 0.9)[
        "gain_error_pct"] == pytest.approx(-0.09, abs=0.006)


def test_conversion_gain_needs_two_distinct_signals():
    same = {"tconv_ns": TCONV * 1e9, "vrst_0": 1.7, "vsig_0": 0.7, "r0_0": 0.5, "vrst_1": 1.7, "vsig_1": 0.7, "r0_1": 0.5}
    with pytest.raises(ValueError):
        staircase.convgain_figures(table([0.4, 0.4]), same, 0.9)
    with pytest.raises(ValueError):
        staircase.convgain_figures(table([0.4, 0.4, 0.4]), LEVELS, 0.9)


def test_trip_refers_to_the_simulated_levels():
    shifted = LEVELS | {"vsig_0": 0.701}
    assert staircase.trip_figures(table([0.3, 0.3, 0.3]), shifted, 0.9)["trip_mv"] == pytest.approx(1.3, abs=0.03)


def test_trip_outside_window_fails():
    with pytest.raises(ValueError):
        staircase.trip_figures(table([5.0, 0.0, 0.0]), LEVELS, 0.9)
    with pytest.raises(ValueError):
        staircase.trip_figures(table([-5.0, 0.0, 0.0]), LEVELS, 0.9)


def test_dithered_decisions_fail():
    with pytest.raises(ValueError):
        staircase.trip_figures(table([0.0, 0.0, 0.0], flip=1.5 + 1e-3), LEVELS, 0.9)


def test_one_disagreeing_strobe_at_the_trip_is_split():
    # q high one step early, 0.25 mV above the ideal trip, then low again at 0.30 mV: the
    # trip is the middle of the overlap, 0.275 mV.
    result = staircase.trip_figures(table([0.31, 0.31, 0.31], flip=1.5 + 0.25e-3), LEVELS, 0.9)
    assert result["trip_mv"] == pytest.approx(0.275, abs=0.005)


def test_decide_counts_wrong_strobes():
    clean = table([0.2, 0.2], steps=(FINE, 1e-3))
    assert staircase.decide_figures(clean, LEVELS, 0.9)["wrong_decisions"] == 0
    # One strobe 10 mV above the trip decided low.
    wrong = table([0.2, 0.2], steps=(FINE, 1e-3), flip=1.5 - 60e-3 + 70e-3)
    assert staircase.decide_figures(wrong, LEVELS, 0.9)["wrong_decisions"] == 1


def test_resolve_time_known():
    slow = table([0.2, 0.2], steps=(FINE, 1e-3), delay=6e-9)
    assert staircase.decide_figures(slow, LEVELS, 0.9)["resolve_ns"] == pytest.approx(6.0, abs=1.0)


def test_garbled_and_missing_inputs_fail(tmp_path):
    with pytest.raises(ValueError):
        staircase.read_strobes(HERE / "cases/staircase_garbled/strobes.txt")
    with pytest.raises(ValueError):
        staircase.trip_figures(table([0.3, 0.3, 0.3]), {"tconv_ns": 13200}, 0.9)
    done = subprocess.run([sys.executable, str(HERE.parent / "benches/staircase.py"), "trip"], cwd=tmp_path,
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_DVDD": "1.8"}, capture_output=True, text=True)
    assert done.returncode != 0 and "trip_mv" not in done.stdout
