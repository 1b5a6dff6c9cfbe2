"""model/units.py: the sampler's units found in both netlists, ngspice's prints read, the ratio term."""
import statistics
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).parent
sys.path.insert(0, str(HERE.parent))
from model import units  # noqa: E402

EXTRACTED = (HERE / "cases" / "units_extracted.spice").read_text()
SCHEMATIC = (HERE / "cases" / "units_schematic.spice").read_text()


def test_units_extracted():
    found = units.units(EXTRACTED)
    assert len(found) == 8
    assert found["c.xdut.xcore.x89.c1"] == ("inam", "psig")
    assert found["c.xdut.xcore.x2.c1"] == ("inam", "ramp")
    assert found["c.xdut.xcore.x104.c1"] == ("inbm", "prst")
    assert "c.xdut.xcore.x24.c1" not in found


def test_units_schematic():
    found = units.units(SCHEMATIC)
    assert found["c.xdut.xcore.xsampler.xca3.c1"] == ("inam", "psig")
    assert found["c.xdut.xcore.xsampler.xca4.c1"] == ("inam", "ramp")


def test_units_without_signal_unit_fail():
    with pytest.raises(ValueError):
        units.units(EXTRACTED.replace("X89 inam xsampler_psig", "X89 inam vref"))
    with pytest.raises(ValueError):
        units.units(SCHEMATIC.replace(".subckt sampler", ".subckt other"))


def test_ratio_term_sign_and_size():
    roles = units.units(SCHEMATIC)
    found = {path: 400e-15 for path in roles}
    found["c.xdut.xcore.xsampler.xca3.c1"] = 400.4e-15  # signal unit 0.1 % large
    assert units.ratio_term(found, roles) == pytest.approx(1.0, abs=1e-9)
    found["c.xdut.xcore.xsampler.xca3.c1"], found["c.xdut.xcore.xsampler.xca4.c1"] = 400e-15, 400.4e-15
    assert units.ratio_term(found, roles) == pytest.approx(-0.999, abs=1e-3)


def test_read_dump():
    roles = units.units(EXTRACTED)
    log = "".join(f"@{path}[capacitance] = 4.00{index}e-13\n" for index, path in enumerate(roles))
    found = units.read_dump("Circuit: x\n" + log, roles)
    assert found["c.xdut.xcore.x1.c1"] == pytest.approx(4.000e-13)
    with pytest.raises(ValueError):
        units.read_dump(log.replace("c.xdut.xcore.x89.c1", "c.xdut.xcore.x99.c1"), roles)
    with pytest.raises(ValueError):
        units.read_dump(log.replace("4.007e-13", "-4.007e-13"), roles)
    with pytest.raises(ValueError):
        units.read_dump(log.replace("4.007e-13", "nan"), roles)


def test_decks():
    run = ".param MC_MM_SWITCH=0\n.option seed=1 reltol=1e-4\nx1 a b c\n.control\ntran 1n 1u\n.endc\n.param MC_MM_SWITCH=0\n.end\n"
    sample = units.seeded(run, 17)
    assert sample.count("MC_MM_SWITCH=1") == 2 and ".option seed=17 reltol=1e-4" in sample
    deck = units.dump_deck(sample, {"c.xdut.xcore.x2.c1": ("inam", "ramp")})
    assert "tran" not in deck and "print @c.xdut.xcore.x2.c1[capacitance]" in deck and deck.endswith(".end\n")
    with pytest.raises(ValueError):
        units.seeded(run.replace("seed=1 ", ""), 3)
    with pytest.raises(ValueError):
        units.dump_deck("x1 a b c\n.end\n", {})


def test_block_sigmas():
    rows = [(seed, float(seed % 3)) for seed in range(1, 31)]
    sigmas = units.block_sigmas(rows)
    assert sigmas["ratio_sigma_seeds_1_to_10_mv"] == pytest.approx(statistics.stdev([seed % 3 for seed in range(1, 11)]))
    assert "ratio_sigma_seeds_31_to_60_mv" not in sigmas


HALVES = (HERE / "cases" / "units_extracted_halves.spice").read_text()


def test_units_in_halves():
    found = units.units(HALVES)
    assert len(found) == 16
    assert sorted(path for path, role in found.items() if role == ("inam", "psig")) == [
        "c.xdut.xcore.x79.c1", "c.xdut.xcore.x84.c1"]
    assert "c.xdut.xcore.x1.c1" not in found


def test_halves_sum_to_their_plate():
    roles = units.units(HALVES)
    found = {path: 200e-15 for path in roles}
    found["c.xdut.xcore.x79.c1"] = 200.4e-15  # one signal half 0.2 % large: the plate 0.1 %
    assert units.ratio_term(found, roles) == pytest.approx(1.0, abs=1e-9)
    found["c.xdut.xcore.x79.c1"], found["c.xdut.xcore.x117.c1"] = 200e-15, 200.4e-15
    assert units.ratio_term(found, roles) == pytest.approx(-0.999, abs=1e-3)


def test_a_plate_short_of_a_half_fails():
    with pytest.raises(ValueError):
        units.units(HALVES.replace("X84 inam xsampler_psig", "X84 inam vref"))
    with pytest.raises(ValueError):
        units.units(HALVES.replace("X117 inam ramp sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n", ""))
