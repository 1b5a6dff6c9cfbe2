import importlib.util
import math
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "noise.py")
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


noise = load("noise_post", SCRIPT)
case = load("noise_make", os.path.join(CASES, "noise_make.py"))


def one_pole_power(level, corner, low=1.0, high=1e9):
    return level * corner * (math.atan(high / corner) - math.atan(low / corner))


def run(folder):
    done = subprocess.run([sys.executable, SCRIPT, str(folder)], capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        if " = " in line and not line.startswith("#"):
            name, value = line.split(" = ")
            figures[name] = float(value)
    return done, figures


def copy(name, tmp_path):
    folder = tmp_path / name
    shutil.copytree(os.path.join(CASES, name), folder)
    return folder


def edit_column(path, name, change):
    """Rewrites one column of a wrdata file through change(frequency, value)."""
    lines = path.read_text().splitlines()
    names = lines[0].split()
    index = names.index(name)
    out = [lines[0]]
    for line in lines[1:]:
        values = line.split()
        values[index] = repr(change(float(values[0]), float(values[index])))
        out.append(" ".join(values))
    path.write_text("\n".join(out) + "\n")


def edit_term(path, name, change):
    """Changes a term and keeps the spectrum its sum, as ngspice would write it."""
    before = {}
    edit_column(path, name, lambda f, v: before.setdefault(f, (v, change(f, v)))[1])
    edit_column(path, "onoise_spectrum", lambda f, v: v - before[f][0] + before[f][1])


def permute_columns(path, order):
    lines = [line.split() for line in path.read_text().splitlines()]
    path.write_text("\n".join(" ".join(row[i] for i in order) for row in lines) + "\n")


# integration and referral on known spectra

def test_integral_of_one_pole_white_noise():
    density = case.one_pole(1e-14, 1e6)
    expected = one_pole_power(1e-14, 1e6)
    assert noise.integrate(case.GRID, density) == pytest.approx(expected, rel=2e-3)


def test_integral_of_flicker_noise_is_exact():
    density = [1e-10 / f for f in case.GRID]
    assert noise.integrate(case.GRID, density) == pytest.approx(1e-10 * math.log(1e9), rel=1e-9)


def test_integral_stays_within_1_hz_to_1_ghz():
    grid = [10 ** (k / 20) for k in range(-20, 201)]
    assert noise.integrate(grid, [1e-16] * len(grid)) == pytest.approx(1e-16 * (1e9 - 1), rel=1e-9)


def test_plateau_gain_is_read_between_the_corners():
    gain = case.flat_gain(4.0)
    assert noise.plateau_gain(case.GRID, gain) == pytest.approx(4.0, rel=1e-3)


def test_gain_without_plateau_fails():
    gain = [4.0 / math.sqrt(1 + (f / 1e3) ** 2) for f in case.GRID]
    with pytest.raises(noise.BenchError):
        noise.plateau_gain(case.GRID, gain)


def test_input_referred_noise_of_the_one_pole_case():
    power = (case.PAIR_FLICKER * math.log(1e9)
             + one_pole_power(case.PAIR_WHITE + case.RESISTOR_WHITE, case.ONEPOLE_CORNER))
    done, figures = run(os.path.join(CASES, "noise_onepole"))
    assert done.returncode == 0, done.stderr
    assert figures["out_uv"] == pytest.approx(1e6 * math.sqrt(power), rel=5e-3)
    assert figures["gain_plateau"] == pytest.approx(case.ONEPOLE_GAIN, rel=1e-3)
    assert figures["in_uv"] == pytest.approx(1e6 * math.sqrt(power) / case.ONEPOLE_GAIN, rel=5e-3)
    assert figures["switch_terms_replaced"] == 0


def test_blocks_and_largest_contributor():
    done, figures = run(os.path.join(CASES, "noise_onepole"))
    pair = case.PAIR_FLICKER * math.log(1e9) + one_pole_power(case.PAIR_WHITE, case.ONEPOLE_CORNER)
    resistor = one_pole_power(case.RESISTOR_WHITE, case.ONEPOLE_CORNER)
    assert figures["preamp_uv"] == pytest.approx(1e6 * math.sqrt(pair) / case.ONEPOLE_GAIN, rel=5e-3)
    assert figures["bias_uv"] == pytest.approx(1e6 * math.sqrt(resistor) / case.ONEPOLE_GAIN, rel=5e-3)
    assert figures["top1_uv"] == figures["preamp_uv"]
    assert "# top1 is xcore.xpreamp.xma1" in done.stdout


def test_largest_contributor_in_either_column_order(tmp_path):
    folder = copy("noise_onepole", tmp_path)
    path = folder / "noise_density.txt"
    names = path.read_text().split("\n", 1)[0].split()
    resistor_first = sorted(range(len(names)), key=lambda i: (i > 2, not names[i].startswith("onoise_r")))
    permute_columns(path, resistor_first)
    done, figures = run(folder)
    assert done.returncode == 0, done.stderr
    assert "# top1 is xcore.xpreamp.xma1" in done.stdout
    edit_term(path, case.RESISTOR + "_thermal", lambda f, v: 100 * v)
    done, figures = run(folder)
    assert done.returncode == 0, done.stderr
    assert "# top1 is xbias.xr1" in done.stdout
    assert figures["top1_uv"] == figures["bias_uv"]


# the negative-term rule

def switch_power(temperature):
    kt4 = 4 * 1.380649e-23 * (temperature + 273.15)
    return kt4 * case.SWITCH_GDS * one_pole_power(case.SWITCH_RESISTANCE ** 2, case.SWITCH_CORNER)


def test_negative_switch_term_is_replaced_by_4kt_over_ron():
    power = (one_pole_power(case.PAIR_WHITE, case.ONEPOLE_CORNER)
             + one_pole_power(case.SWITCH_DRAIN, case.SWITCH_CORNER) + switch_power(case.SWITCH_TEMP))
    done, figures = run(os.path.join(CASES, "noise_switch"))
    assert done.returncode == 0, done.stderr
    assert figures["switch_terms_replaced"] == 1
    assert figures["in_uv"] == pytest.approx(1e6 * math.sqrt(power) / case.SWITCH_GAIN, rel=5e-3)
    switch = one_pole_power(case.SWITCH_DRAIN, case.SWITCH_CORNER) + switch_power(case.SWITCH_TEMP)
    assert figures["sampler_uv"] == pytest.approx(1e6 * math.sqrt(switch) / case.SWITCH_GAIN, rel=5e-3)
    assert "replaced by 4kT/Ron" in done.stdout


def test_negative_term_of_an_undeclared_device_fails(tmp_path):
    folder = copy("noise_switch", tmp_path)
    op = folder / "noise_op.txt"
    op.write_text(op.read_text().splitlines()[0] + "\n")
    done, _ = run(folder)
    assert done.returncode != 0
    assert "negative" in done.stderr


def test_negative_flicker_term_of_a_switch_fails(tmp_path):
    folder = copy("noise_switch", tmp_path)
    edit_term(folder / "noise_density.txt", case.SWITCH + ".1overf", lambda f, v: -1e-12 / f)
    done, _ = run(folder)
    assert done.returncode != 0
    assert ".1overf: negative" in done.stderr


def test_negative_term_of_a_switch_not_fully_on_fails(tmp_path):
    folder = copy("noise_switch", tmp_path)
    op = folder / "noise_op.txt"
    op.write_text(op.read_text().replace(f" {case.SWITCH_GDS:g} ", " 1e-09 "))
    done, _ = run(folder)
    assert done.returncode != 0
    assert "not fully on" in done.stderr


def test_negative_term_that_does_not_follow_the_switch_fails(tmp_path):
    # a pole at 1 MHz in place of the switch transfer's 100 kHz: some other device's term
    folder = copy("noise_switch", tmp_path)
    edit_term(folder / "noise_density.txt", case.SWITCH + ".id",
              lambda f, v: case.SWITCH_NEGATIVE / (1 + (f / 1e6) ** 2))
    done, _ = run(folder)
    assert done.returncode != 0
    assert ".id: negative noise" in done.stderr


def test_nan_term_fails(tmp_path):
    folder = copy("noise_onepole", tmp_path)
    edit_column(folder / "noise_density.txt", case.PAIR + ".rd", lambda f, v: float("nan") if f > 1e3 else v)
    done, _ = run(folder)
    assert done.returncode != 0


def test_rounding_level_negative_passes(tmp_path):
    folder = copy("noise_onepole", tmp_path)
    edit_column(folder / "noise_density.txt", case.PAIR + ".rd", lambda f, v: -1e-30)
    done, figures = run(folder)
    assert done.returncode == 0, done.stderr
    assert figures["switch_terms_replaced"] == 0


# missing or garbled input

@pytest.mark.parametrize("name", ["noise_density.txt", "noise_gain.txt", "noise_op.txt", "noise_z_s2n.txt"])
def test_missing_file_fails(tmp_path, name):
    folder = copy("noise_switch", tmp_path)
    (folder / name).unlink()
    done, _ = run(folder)
    assert done.returncode != 0
    assert "missing" in done.stderr


def test_no_folder_fails():
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=env)
    assert done.returncode != 0


def garble_word(path):
    lines = path.read_text().splitlines()
    values = lines[40].split()
    values[-1] = "1.2e-3.4"
    lines[40] = " ".join(values)
    path.write_text("\n".join(lines) + "\n")


def drop_value(path):
    lines = path.read_text().splitlines()
    lines[40] = " ".join(lines[40].split()[:-1])
    path.write_text("\n".join(lines) + "\n")


def header_only(path):
    path.write_text(path.read_text().splitlines()[0] + "\n")


def stop_at_100_mhz(path):
    path.write_text("\n".join(path.read_text().splitlines()[:162]) + "\n")


@pytest.mark.parametrize("garble", [garble_word, drop_value, header_only, stop_at_100_mhz])
@pytest.mark.parametrize("name", ["noise_density.txt", "noise_gain.txt"])
def test_garbled_file_fails(tmp_path, garble, name):
    folder = copy("noise_onepole", tmp_path)
    garble(folder / name)
    done, _ = run(folder)
    assert done.returncode != 0


def test_terms_that_do_not_add_to_the_spectrum_fail(tmp_path):
    folder = copy("noise_onepole", tmp_path)
    edit_column(folder / "noise_density.txt", case.PAIR + ".id", lambda f, v: 2 * v)
    done, _ = run(folder)
    assert done.returncode != 0
    assert "add to" in done.stderr


def test_garbled_op_fails(tmp_path):
    folder = copy("noise_switch", tmp_path)
    op = folder / "noise_op.txt"
    op.write_text(op.read_text().replace("temp_c 85", "temp_c hot"))
    done, _ = run(folder)
    assert done.returncode != 0
