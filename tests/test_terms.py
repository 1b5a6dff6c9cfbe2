"""model/terms.py: the per-seed table of the model's trip terms by group."""
import json
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).parent
sys.path.insert(0, str(HERE.parent))
from model import summary, terms  # noqa: E402

TERMS = {"ratio": 1.5, "offset": -0.4, "injection_az": 0.6, "injection_s1": -0.4, "coupling": -0.1, "residue": 0.0,
         "latch": 0.4, "lag": 0.01, "hold": 0.1, "outputs": 0.2, "pair": 0.0}


def write(folder, trip, scale):
    folder.mkdir(parents=True)
    result = {"model": {"trip_mv": trip - 0.1}, "transistors": {"trip_mv": trip}, "shift_error_mv": 0.0,
              "terms_mv": [{name: value * scale for name, value in TERMS.items()}, {}, {}],
              "conversion_gain": 1.0, "tau_ns": 50.0, "noise_uv": {}}
    (folder / "model_params.json").write_text(json.dumps(result))
    return str(folder)


def test_table_known_answer(tmp_path):
    folders = [write(tmp_path / "s13", -1.0, -1.0), write(tmp_path / "s2", 2.0, 1.0)]
    found = terms.rows(folders)
    assert [row[0] for row in found] == [2, 13]
    parts = found[0][3]
    assert parts["capacitor ratio"] == pytest.approx(1.5)
    assert parts["injection mismatch"] == pytest.approx(0.2)
    assert parts["coupling and offset"] == pytest.approx(-0.3)
    assert parts["hold drift and lag"] == pytest.approx(0.11)
    text = terms.table(found).splitlines()
    assert text[2].startswith("| 2 | +2.00 | +1.90 | +1.50 | +0.20 | +0.40 |")
    assert text[3].startswith("| 13 | -1.00 | -1.10 | -1.50 |")
    # mean of +1.5 and -1.5 is zero, sigma 2.12
    assert text[4].split(" | ")[3] == "+0.00" and text[5].split(" | ")[3] == "2.12"


def test_missing_or_garbled_fails(tmp_path):
    with pytest.raises(summary.SummaryError):
        terms.rows([str(tmp_path / "s4")])
    folder = write(tmp_path / "s5", 0.1, 1.0)
    with pytest.raises(summary.SummaryError):
        terms.rows([folder, folder])
    with pytest.raises(summary.SummaryError):
        terms.rows([write(tmp_path / "seed6", 0.1, 1.0)])
    broken = tmp_path / "s7"
    write(broken, 0.1, 1.0)
    (broken / "model_params.json").write_text("{\"model\": 1")
    with pytest.raises(summary.SummaryError):
        terms.rows([str(broken)])
    assert terms.main(["terms.py", str(broken)]) == 1
