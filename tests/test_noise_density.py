"""doc/plots/noise_density.py on noise bench folders with white densities of known total.

The cases in tests/cases/noise_density_* are written by `python3 tests/test_noise_density.py`.
"""
import importlib.util
import math
import shutil
import sys
from pathlib import Path

import numpy
import pytest

HERE = Path(__file__).parent
CASES = HERE / "cases"
SCRIPT = HERE.parent / "doc" / "plots" / "noise_density.py"
spec = importlib.util.spec_from_file_location("noise_density", SCRIPT)
noise_density = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise_density)

GRID = [10 ** (k / 20) for k in range(0, 181)]
GAIN = 4.0
# ramp-referred white densities (V/rtHz) of the two runs, and their totals from 1 Hz to 1 GHz
WHITE = {"tt_temp_27.0": (27.0, 100e-9), "tt_temp_85.0": (85.0, 200e-9)}


def total_uv(density):
    return 1e6 * density * math.sqrt(1e9 - 1)


def write_table(path, names, columns):
    lines = [" " + " ".join(f"{name:<17}" for name in names)]
    for row in zip(*columns):
        lines.append(" " + " ".join(f"{value: .10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def write_run(folder, temperature, density, in_uv, density_text=None):
    folder.mkdir(parents=True, exist_ok=True)
    out = (density * GAIN) ** 2
    write_table(folder / "noise_density.txt", ["frequency", "frequency", "inoise_spectrum", "onoise_spectrum"],
                [GRID, GRID, [density ** 2] * len(GRID), [out] * len(GRID)])
    if density_text:
        text = (folder / "noise_density.txt").read_text().splitlines()
        text[40] = density_text(text[40])
        (folder / "noise_density.txt").write_text("\n".join(text) + "\n")
    write_table(folder / "noise_gain.txt", ["frequency", "gain"], [GRID, [GAIN] * len(GRID)])
    (folder / "noise_op.txt").write_text(f"temp_c {temperature:g}\nswitch s2 0.0003 noise_z_s2n.txt\n")
    (folder / "post.log").write_text(f"in_uv = {in_uv:.6g}\nout_uv = {in_uv * GAIN:.6g}\n")
    (folder / "cells.spice").write_text("* The cells of bench noise\n* core, extracted by Magic\n.subckt core a b\n.ends\n")


def write_cases():
    for name, (temperature, density) in WHITE.items():
        write_run(CASES / "noise_density_white" / name, temperature, density, total_uv(density))
    temperature, density = WHITE["tt_temp_27.0"]
    write_run(CASES / "noise_density_garbled" / "tt_temp_27.0", temperature, density, total_uv(density),
              density_text=lambda line: line.replace("e-", "x-", 1))
    # in_uv 2 % above what the density integrates to
    write_run(CASES / "noise_density_disagree" / "tt_temp_27.0", temperature, density, 1.02 * total_uv(density))


def run(folder, tmp_path):
    return noise_density.main(["noise_density.py", str(folder), str(tmp_path / "noise.png")])


def test_white_density_known_total(tmp_path):
    runs = {run["name"]: run for run in noise_density.read_runs(CASES / "noise_density_white")}
    assert sorted(runs) == sorted(WHITE)
    for name, (temperature, density) in WHITE.items():
        found = runs[name]
        assert found["temperature"] == temperature
        assert numpy.allclose(found["density"], density, rtol=1e-6)
        assert found["total_uv"] == pytest.approx(total_uv(density), rel=1e-4)
        assert found["netlist"] == "extracted core"
    assert total_uv(100e-9) == pytest.approx(3162.28, rel=1e-5)
    assert run(CASES / "noise_density_white", tmp_path) == 0
    assert (tmp_path / "noise.png").stat().st_size > 0


def test_run_count(tmp_path):
    arguments = ["noise_density.py", str(CASES / "noise_density_white"), str(tmp_path / "noise.png"), "--count"]
    assert noise_density.main(arguments + ["2"]) == 0
    assert noise_density.main(arguments + ["6"]) == 1


def test_corner_label():
    assert noise_density.corner({"name": "ss_cold_temp_85.0"}) == "ss_cold"


def test_garbled_density_fails(tmp_path, capsys):
    assert run(CASES / "noise_density_garbled", tmp_path) == 1
    assert "noise_density.txt" in capsys.readouterr().err
    assert not (tmp_path / "noise.png").exists()


def test_disagreeing_in_uv_fails(tmp_path, capsys):
    assert run(CASES / "noise_density_disagree", tmp_path) == 1
    assert "in_uv" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["post.log", "noise_gain.txt", "noise_op.txt", "cells.spice"])
def test_missing_file_fails(tmp_path, name, capsys):
    folder = tmp_path / "runs"
    shutil.copytree(CASES / "noise_density_white", folder)
    (folder / "tt_temp_85.0" / name).unlink()
    assert run(folder, tmp_path) == 1
    assert capsys.readouterr().err


def test_no_runs_fails(tmp_path):
    (tmp_path / "empty").mkdir()
    assert run(tmp_path / "empty", tmp_path) == 1
    assert run(tmp_path / "absent", tmp_path) == 1


def test_negative_total_fails(tmp_path):
    folder = tmp_path / "runs" / "tt_temp_27.0"
    shutil.copytree(CASES / "noise_density_white" / "tt_temp_27.0", folder)
    lines = (folder / "noise_density.txt").read_text().splitlines()
    words = lines[60].split()
    words[3] = "-1e-15"
    lines[60] = " ".join(words)
    (folder / "noise_density.txt").write_text("\n".join(lines) + "\n")
    assert run(tmp_path / "runs", tmp_path) == 1


if __name__ == "__main__":
    write_cases()
