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


def table(trips_mv, steps=(FINE, FINE, FINE), flip=None, delay=3e-9):
    """Strobes of a made-up run: each conversion's ramp steps from 3 mV below its ideal trip
    (1.0 V above 0.5 V), and q follows the ramp against the given trip."""
    time = numpy.arange(0, len(trips_mv) * TCONV, 1e-9)
    en = numpy.where(((time % 100e-9) >= 80e-9) & ((time % TCONV) >= 1000e-9), 1.8, 0.0)
    number = numpy.minimum((time // TCONV).astype(int), len(trips_mv) - 1)
    inside = time - number * TCONV
    step = numpy.array(steps)[number]
    index = numpy.maximum(0, (inside - 1000e-9) // 100e-9)
    ramp = numpy.where(inside < 1000e-9, 0.5, 1.5 - 60 * step + step * index)
    trip = 1.5 + numpy.array(trips_mv)[number] * 1e-3
    strobe = numpy.floor((inside - 80e-9) / 100e-9) * 100e-9 + 80e-9
    decided = (inside - strobe >= delay) & (inside >= 1000e-9)
    high = decided & (numpy.interp(number * TCONV + strobe, time, ramp) > trip)
    if flip is not None:
        high = high ^ (numpy.abs(numpy.interp(number * TCONV + strobe, time, ramp) - flip) < 1e-7)
    q = numpy.where(high, 1.8, 0.0)
    return numpy.array([time, en, q, ramp])


LEVELS = {"tconv_ns": TCONV * 1e9} | {f"{name}_{n}": value for n in range(3) for name, value in (("vrst", 1.7), ("vsig", 0.7), ("r0", 0.5))}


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
