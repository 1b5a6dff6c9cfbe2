import os
import subprocess
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).parent
sys.path.insert(0, str(HERE.parent / "benches"))
import column  # noqa: E402


def levels(code=17, done=1.8, ovr=0.0, step=1e-3, vrst=1.7, vsig=1.2):
    found = {"vrst_v": vrst, "vsig_v": vsig, "r0_v": 0.5, "ramp_first_v": 0.9835, "ramp_last_v": 0.9835 + 31 * step,
             "done_v": done, "ovr_v": ovr, "latch_in_min": 0.6, "latch_in_max": 1.2, "latch_im_min": 0.5, "latch_im_max": 0.9}
    found |= {f"c{bit}_v": 1.8 * (code >> bit & 1) for bit in range(10)}
    return found


def test_ideal_code_and_error():
    assert column.figures(levels(17), 1.8)["code_error_lsb"] == 0
    assert column.figures(levels(16), 1.8)["code_error_lsb"] == -1
    assert column.figures(levels(19), 1.8)["code_error_lsb"] == 2


def test_step_size_counts():
    # A 2 mV step halves the steps to the trip: ideal code ceil(16.5 / 2) = 9.
    assert column.figures(levels(9, step=2e-3), 1.8)["ideal_code"] == 9


def test_sign_of_the_difference():
    swapped = column.figures(levels(17, vrst=1.2, vsig=1.7), 1.8)
    assert swapped["ideal_code"] < 0 and swapped["code_error_lsb"] > 17


def test_overrange_is_an_error():
    assert column.figures(levels(5, ovr=1.8), 1.8)["code_error_lsb"] == 1023 - 17


def test_unfinished_conversion_fails():
    with pytest.raises(ValueError):
        column.figures(levels(17, done=0.0), 1.8)


def test_latch_window_takes_the_extremes_either_way():
    first = levels()
    second = levels() | {"latch_in_min": 0.5, "latch_im_min": 0.6, "latch_in_max": 0.9, "latch_im_max": 1.2}
    for found in (first, second):
        result = column.figures(found, 1.8)
        assert result["latch_in_low_v"] == 0.5 and result["latch_in_high_v"] == 1.2


def test_missing_and_garbled_levels_fail():
    text = "\n".join(f"{name} = {value}" for name, value in levels().items() if name != "vsig_v")
    with pytest.raises(ValueError):
        column.read_levels(text)
    with pytest.raises(ValueError):
        column.read_levels((HERE / "cases/column_garbled/run.log").read_text())


def test_script_fails_without_a_log(tmp_path):
    done = subprocess.run([sys.executable, str(HERE.parent / "benches/column.py")], cwd=tmp_path,
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_DVDD": "1.8"}, capture_output=True, text=True)
    assert done.returncode != 0 and "code_error_lsb" not in done.stdout


def test_script_prints_figures(tmp_path):
    (tmp_path / "run.log").write_text("\n".join(f"{name} = {value}" for name, value in levels(18).items()))
    done = subprocess.run([sys.executable, str(HERE.parent / "benches/column.py")], cwd=tmp_path,
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_DVDD": "1.8"}, capture_output=True, text=True)
    assert done.returncode == 0 and "code_error_lsb = 1" in done.stdout
