"""benches/loops.py on synthetic injection responses with known loop gains.

The cases in tests/cases/loops_* are written by `python3 tests/test_loops.py`:
a known T is loaded on both sides of the break (driving admittance Yo, driven
admittance Yin, transconductance g = T (Yo + Yin)) so that neither injection
alone returns T, and the two runs a deck would write follow from it.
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
SCRIPT = os.path.join(ROOT, "benches", "loops.py")

TWO_POLE = {
    # A0, p1 Hz, p2 Hz, Yo, Yin at DC, Yin zero Hz
    "cmfb": (1000.0, 20e3, 30e6, 1.0, 1.0, 50e6),
    "az": (150.0, 200e3, 60e6, 2.0, 0.5, 20e6),
}


def two_pole(frequency, a0, p1, p2):
    return a0 / ((1 + 1j * frequency / p1) * (1 + 1j * frequency / p2))


def two_pole_margin(a0, p1, p2):
    """Unity-gain frequency and phase margin in closed form."""
    # (1 + x/p1^2)(1 + x/p2^2) = a0^2 with x = f^2
    a = 1 / (p1 * p2) ** 2
    b = 1 / p1**2 + 1 / p2**2
    c = 1 - a0**2
    x = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    fu = math.sqrt(x)
    return fu, 180 - math.degrees(math.atan(fu / p1) + math.atan(fu / p2))


# three crossings: log10|T| and phase in deg piecewise linear in log10 f
BREAKS = [(2.0, 2.0), (6.0, -0.3), (6.5, 0.3), (9.0, -2.0), (10.0, -3.0)]
PHASE_FIRST_WORST = [(2.0, -20.0), (5.0, -140.0), (10.0, -90.0)]
PHASE_LAST_WORST = [(2.0, -20.0), (5.0, -110.0), (10.0, -160.0)]


def piecewise_phase(lf, phase_line):
    return np.interp(lf, [p[0] for p in phase_line], [p[1] for p in phase_line])


def piecewise(frequency, phase_line):
    lf = np.log10(frequency)
    magnitude = 10 ** np.interp(lf, [p[0] for p in BREAKS], [p[1] for p in BREAKS])
    return magnitude * np.exp(1j * np.radians(piecewise_phase(lf, phase_line)))


def piecewise_crossings(phase_line):
    found = []
    for (l0, m0), (l1, m1) in zip(BREAKS, BREAKS[1:]):
        if (m0 >= 0) != (m1 >= 0):
            lf = l0 + (l1 - l0) * m0 / (m0 - m1)
            found.append((10**lf, 180 + float(piecewise_phase(lf, phase_line))))
    return found


def injections(frequency, gain, yo, yin0, yin_zero):
    """The two runs' vx, vy, ip for loop gain T across a loaded, bilateral break."""
    yin = yin0 * (1 + 1j * frequency / yin_zero)
    g = gain * (yo + yin)
    vy = yo / (yo + g + yin)  # 1 V in series: vy - vx = 1
    voltage_run = {"vx": vy - 1, "vy": vy, "ip": -yin * vy}
    v = 1 / (yo + g + yin)  # 1 A into x
    current_run = {"vx": v, "vy": v, "ip": -yin * v}
    return voltage_run, current_run


def write_runs(folder, frequency, loops):
    """loops: name -> (T, Yo, Yin at DC, Yin zero); files as the deck's wrdata writes them."""
    os.makedirs(folder, exist_ok=True)
    runs = {"vinj": {}, "iinj": {}}
    for name, (gain, yo, yin0, yin_zero) in loops.items():
        voltage_run, current_run = injections(frequency, gain, yo, yin0, yin_zero)
        for quantity in ("vx", "vy", "ip"):
            runs["vinj"][f"{name}_{quantity}"] = voltage_run[quantity]
            runs["iinj"][f"{name}_{quantity}"] = current_run[quantity]
    for run, vectors in runs.items():
        header = ["frequency"] + [name for name in vectors for _ in (0, 1)]
        with open(os.path.join(folder, f"loops_{run}.txt"), "w") as handle:
            handle.write(" ".join(f"{word:<15}" for word in header) + "\n")
            for k, f in enumerate(frequency):
                row = [f] + [part for v in vectors.values() for part in (v[k].real, v[k].imag)]
                handle.write(" " + " ".join(f"{value: .8e}" for value in row) + "\n")


def write_cases():
    fine = np.logspace(2, 10, 8 * 20 + 1)
    coarse = np.logspace(2, 10, 8 * 10 + 1)
    shapes = {name: two_pole(fine, *spec[:3]) for name, spec in TWO_POLE.items()}
    loads = {name: spec[3:] for name, spec in TWO_POLE.items()}
    write_runs(os.path.join(CASES, "loops_twopole"), fine,
               {name: (shapes[name], *loads[name]) for name in shapes})
    # cmfb never above unity, az never below it in the sweep
    write_runs(os.path.join(CASES, "loops_nocross"), coarse, {
        "cmfb": (two_pole(coarse, 0.8, 20e3, 30e6), *loads["cmfb"]),
        "az": (two_pole(coarse, 1e4, 1e11, 1e12), *loads["az"]),
    })
    # cmfb with the sign of its loop swapped; az as in loops_twopole
    write_runs(os.path.join(CASES, "loops_swapped"), coarse, {
        "cmfb": (-two_pole(coarse, *TWO_POLE["cmfb"][:3]), *loads["cmfb"]),
        "az": (two_pole(coarse, *TWO_POLE["az"][:3]), *loads["az"]),
    })
    for case, line in (("loops_worst_first", PHASE_FIRST_WORST), ("loops_worst_last", PHASE_LAST_WORST)):
        write_runs(os.path.join(CASES, case), coarse, {
            "cmfb": (piecewise(coarse, line), *loads["cmfb"]),
            "az": (piecewise(coarse, line), *loads["az"]),
        })


def run(folder):
    result = subprocess.run([sys.executable, SCRIPT, folder], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return result.returncode, figures, result.stderr


@pytest.mark.parametrize("loop", ["cmfb", "az"])
def test_two_pole_margin(loop):
    code, figures, _ = run(os.path.join(CASES, "loops_twopole"))
    assert code == 0
    a0, p1, p2 = TWO_POLE[loop][:3]
    fu, margin = two_pole_margin(a0, p1, p2)
    assert figures[f"{loop}_pm_deg"] == pytest.approx(margin, abs=0.3)
    assert figures[f"{loop}_ugf_mhz"] == pytest.approx(fu / 1e6, rel=0.01)
    assert figures[f"{loop}_dc_gain_db"] == pytest.approx(20 * math.log10(abs(two_pole(100.0, a0, p1, p2))), abs=0.01)


def test_two_pole_needs_both_injections():
    """The loading of the case moves either ratio alone well off the loop gain."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("loops", SCRIPT)
    loops = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loops)
    frequency, voltage_run = loops.read_table(os.path.join(CASES, "loops_twopole", "loops_vinj.txt"))
    _, current_run = loops.read_table(os.path.join(CASES, "loops_twopole", "loops_iinj.txt"))
    for loop in TWO_POLE:
        tv = -voltage_run[f"{loop}_vx"] / voltage_run[f"{loop}_vy"]
        ip = current_run[f"{loop}_ip"]
        ti = (1 + ip) / (-ip)
        margin = two_pole_margin(*TWO_POLE[loop][:3])[1]
        for ratio in (tv, ti):
            found = loops.crossings(frequency, ratio)
            assert not found or abs(min(item[1] for item in found) - margin) > 5


@pytest.mark.parametrize("case,line", [("loops_worst_first", PHASE_FIRST_WORST),
                                       ("loops_worst_last", PHASE_LAST_WORST)])
def test_worst_crossing(case, line):
    code, figures, _ = run(os.path.join(CASES, case))
    assert code == 0
    found = piecewise_crossings(line)
    assert len(found) == 3
    fu, margin = min(found, key=lambda item: item[1])
    for loop in ("cmfb", "az"):
        assert figures[f"{loop}_crossings"] == 3
        assert figures[f"{loop}_pm_deg"] == pytest.approx(margin, abs=0.01)
        assert figures[f"{loop}_ugf_mhz"] == pytest.approx(fu / 1e6, rel=1e-4)


def test_no_crossing_fails():
    code, figures, error = run(os.path.join(CASES, "loops_nocross"))
    assert code != 0
    assert "cmfb_pm_deg" not in figures and "az_pm_deg" not in figures
    assert "cmfb" in error and "az" in error


def test_swapped_sign_fails():
    code, figures, error = run(os.path.join(CASES, "loops_swapped"))
    assert code != 0
    assert "cmfb_pm_deg" not in figures
    assert "positive feedback" in error
    assert figures["az_pm_deg"] == pytest.approx(two_pole_margin(*TWO_POLE["az"][:3])[1], abs=0.3)


@pytest.mark.parametrize("missing", ["loops_vinj.txt", "loops_iinj.txt"])
def test_missing_file_fails(tmp_path, missing):
    shutil.copytree(os.path.join(CASES, "loops_twopole"), tmp_path, dirs_exist_ok=True)
    os.remove(tmp_path / missing)
    code, figures, _ = run(str(tmp_path))
    assert code != 0 and not figures


@pytest.mark.parametrize("damage", ["truncated row", "word", "nan", "header", "empty"])
def test_garbled_file_fails(tmp_path, damage):
    shutil.copytree(os.path.join(CASES, "loops_twopole"), tmp_path, dirs_exist_ok=True)
    path = tmp_path / "loops_iinj.txt"
    lines = path.read_text().splitlines()
    if damage == "truncated row":
        lines[40] = " ".join(lines[40].split()[:-3])
    elif damage == "word":
        lines[40] = lines[40].replace("e", "x", 1)
    elif damage == "nan":
        words = lines[40].split()
        words[5] = "nan"
        lines[40] = " ".join(words)
    elif damage == "header":
        lines[0] = lines[0].replace("cmfb_ip", "cmfb_iq")
    else:
        lines = []
    path.write_text("\n".join(lines) + "\n")
    code, figures, _ = run(str(tmp_path))
    assert code != 0
    assert "cmfb_pm_deg" not in figures


if __name__ == "__main__":
    write_cases()
