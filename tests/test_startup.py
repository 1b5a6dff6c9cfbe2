"""benches/startup.py on start-up waveforms with known settling times.

The cases in tests/cases/startup_* are written by `python3 tests/test_startup.py`.
"""
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "benches", "startup.py")

TIME = np.linspace(0, 20e-6, 401)
CURRENT = 36e-6
COMMON = 1.9


def exponential_current(tau):
    return CURRENT * (1 - np.exp(-TIME / tau))


def exponential_common(tau, step=0.3):
    return COMMON - step * np.exp(-TIME / tau)


# enters its band at 1 us, leaves it again from 3.0 to 3.2 us
GLITCH = [(0, 0.0), (1e-6, COMMON), (3.0e-6, COMMON), (3.1e-6, COMMON + 0.06), (3.2e-6, COMMON), (20e-6, COMMON)]

# name: (current, common mode, settle_us, current_settle_us, cm_settle_us)
CASE_WAVES = {
    "startup_cm_slower": (exponential_current(0.5e-6), exponential_common(1e-6),
                          1.0 * math.log(0.3 / 0.02), 0.5 * math.log(20), 1.0 * math.log(0.3 / 0.02)),
    "startup_current_slower": (exponential_current(1.2e-6), exponential_common(0.3e-6),
                               1.2 * math.log(20), 1.2 * math.log(20), 0.3 * math.log(0.3 / 0.02)),
    "startup_glitch": (exponential_current(0.2e-6), np.interp(TIME, *zip(*GLITCH)),
                       3.1 + 0.1 * 0.04 / 0.06, 0.2 * math.log(20), 3.1 + 0.1 * 0.04 / 0.06),
    # still drifting: 25 mV/us, never within 20 mV for long
    "startup_drift": (exponential_current(0.2e-6), 1.5 + 0.5 * TIME / 20e-6, None, None, None),
}


def write_case(name, current, common):
    folder = os.path.join(CASES, name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "startup.txt"), "w") as handle:
        handle.write(" time            iavdd           vcm            \n")
        for row in zip(TIME, current, common):
            handle.write(" " + " ".join(f"{value: .8e}" for value in row) + "\n")


def write_cases():
    for name, (current, common, *_) in CASE_WAVES.items():
        write_case(name, current, common)


def run(folder):
    result = subprocess.run([sys.executable, SCRIPT, folder], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return result.returncode, figures, result.stderr


@pytest.mark.parametrize("case", ["startup_cm_slower", "startup_current_slower", "startup_glitch"])
def test_known_settling(case):
    code, figures, _ = run(os.path.join(CASES, case))
    assert code == 0
    _, _, settle, current_settle, common_settle = CASE_WAVES[case]
    assert figures["settle_us"] == pytest.approx(settle, abs=0.01)
    assert figures["current_settle_us"] == pytest.approx(current_settle, abs=0.01)
    assert figures["cm_settle_us"] == pytest.approx(common_settle, abs=0.01)
    assert figures["iavdd_ua"] == pytest.approx(CURRENT * 1e6, rel=1e-3)
    assert figures["vcm_v"] == pytest.approx(COMMON, abs=1e-3)
    assert figures["run_us"] == pytest.approx(20)


def test_drift_reports_run_length_and_fails():
    code, figures, error = run(os.path.join(CASES, "startup_drift"))
    assert code != 0
    assert figures["settle_us"] == pytest.approx(20)
    assert "not settled" in error


def test_missing_file_fails(tmp_path):
    code, figures, _ = run(str(tmp_path))
    assert code != 0 and not figures


@pytest.mark.parametrize("damage", ["truncated row", "word", "nan", "header", "empty", "time"])
def test_garbled_file_fails(tmp_path, damage):
    shutil.copytree(os.path.join(CASES, "startup_cm_slower"), tmp_path, dirs_exist_ok=True)
    path = tmp_path / "startup.txt"
    lines = path.read_text().splitlines()
    if damage == "truncated row":
        lines[100] = " ".join(lines[100].split()[:-1])
    elif damage == "word":
        lines[100] = lines[100].replace("e", "x", 1)
    elif damage == "nan":
        lines[100] = lines[100].replace(lines[100].split()[2], "nan")
    elif damage == "header":
        lines[0] = lines[0].replace("vcm", "vcn")
    elif damage == "time":
        lines[100], lines[101] = lines[101], lines[100]
    else:
        lines = []
    path.write_text("\n".join(lines) + "\n")
    code, figures, _ = run(str(tmp_path))
    assert code != 0
    assert "settle_us" not in figures


if __name__ == "__main__":
    write_cases()
