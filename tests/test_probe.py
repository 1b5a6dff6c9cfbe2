"""model/probe.py on a synthetic run: three conversions with known trips and latch inputs."""
import sys
from pathlib import Path

import numpy
import pytest

HERE = Path(__file__).parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE.parent / "benches"))
from model import probe  # noqa: E402

TCONV = 8000e-9
DVDD = 1.8
TRIPS_MV = (0.30, -0.45, 1.10)  # ramp above the ideal at which q rises, by conversion
FINE = 0.05e-3


def run():
    """Strobes and probed nodes of three conversions. The ramp steps 0.05 mV every 100 ns from
    2 mV below the ideal trip (0.5 V + 1 V signal); each latch input moves at its own slope."""
    time = numpy.arange(0, 3 * TCONV, 1e-9)
    local = time % TCONV
    number = (time // TCONV).astype(int)
    step = numpy.clip((local - 1000e-9) // 100e-9, 0, None)
    ramp = 1.5 - 2e-3 + FINE * step
    en = numpy.where((local >= 1080e-9) & ((local - 1080e-9) % 100e-9 < 20e-9), DVDD, 0.0)
    trip = 1.5 + numpy.array(TRIPS_MV)[number] * 1e-3
    q = numpy.where((local >= 1000e-9) & (ramp > trip), DVDD, 0.0)
    strobes = numpy.array([time, en, q, ramp])
    nodes = {"time": time, "latchp": 1.0 + 2e-3 * number + 1e3 * local,
             "latchm": 1.0 - 1e3 * local, "vcm2": numpy.full_like(time, 0.99)}
    levels = {"tconv_ns": TCONV * 1e9, **{f"vrst_{n}": 1.7 for n in range(3)},
              **{f"vsig_{n}": 0.7 for n in range(3)}, **{f"r0_{n}": 0.5 for n in range(3)}}
    return nodes, strobes, levels


def test_trips_and_latch_known_answer():
    nodes, strobes, levels = run()
    result = probe.figures(nodes, strobes, levels, DVDD / 2)
    for number, trip in enumerate(TRIPS_MV):
        # the staircase's midpoint lies within half a step of the trip
        assert result[f"trip_{number}_mv"] == pytest.approx(trip, abs=FINE * 1e3 / 2 + 1e-6)
    # at 399 ns: latchp - latchm = 2 mV per conversion number + 2 x 0.399 mV
    for number in range(3):
        assert result[f"latch_diff_az_end_{number}_mv"] == pytest.approx(2 * number + 0.798, abs=1e-3)
        assert result[f"latch_cm_az_end_{number}_mv"] == pytest.approx(10 + number, abs=1e-3)
    assert result["latch_diff_az_start_0_mv"] == pytest.approx(0.0, abs=1e-6)
    assert result["latch_diff_az_start_1_mv"] == pytest.approx(2.002, abs=1e-3)


def test_latch_sign():
    nodes = {"time": numpy.array([0.0, 1e-9, 2e-9]), "latchp": numpy.array([1.0, 1.0, 1.0]),
             "latchm": numpy.array([1.0, 1.002, 1.004]), "vcm2": numpy.array([1.0, 1.0, 1.0])}
    difference, common = probe.latch_state(nodes, 1.5e-9)
    assert difference == pytest.approx(-3e-3)
    assert common == pytest.approx(1.5e-3)
    with pytest.raises(ValueError):
        probe.latch_state(nodes, 3e-9)


def test_probe_deck():
    names = probe.nodes(extracted=True)
    text = "tran 0.5n 1u\nsave v(pix) v(ramp) v(q) v(en)\nwrdata strobes.txt v(en) v(q) v(ramp)\n"
    deck = probe.probe_deck(text, names)
    assert "v(xdut.xlatch.inp)" in deck.splitlines()[1] and "v(xdut.xcore.xsampler_prst)" in deck
    assert deck.splitlines()[3].startswith("wrdata probe.txt v(xdut.xlatch.inp) v(xdut.xlatch.inm)")
    assert "v(xdut.xcore.xsampler.prst)" in probe.probe_deck(text, probe.nodes(extracted=False))
    with pytest.raises(ValueError):
        probe.probe_deck(text.replace("save", "* save"), names)


def test_probe_table_garbled(tmp_path):
    names = probe.nodes(extracted=True)
    columns = ["time", *(f"v({node})" for node in names.values())]
    good = "\n".join([" ".join(columns), *(" ".join(["1e-9"] * len(columns)) for _ in range(2))]) + "\n"
    (tmp_path / "good.txt").write_text(good.replace("1e-9 ", "0 ", 1))
    assert set(probe.read_probe(tmp_path / "good.txt", names)) == {"time", *names}
    (tmp_path / "swapped.txt").write_text(good.replace("v(xdut.xlatch.inp) v(xdut.xlatch.inm)",
                                                       "v(xdut.xlatch.inm) v(xdut.xlatch.inp)"))
    (tmp_path / "nan.txt").write_text(good.replace("1e-9", "nan", 3))
    for name in ("swapped.txt", "nan.txt", "missing.txt"):
        with pytest.raises(ValueError):
            probe.read_probe(tmp_path / name, names)
