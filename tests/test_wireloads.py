"""benches/wireloads.py on a small extraction with known net totals.

In tests/cases/wireloads/core.spice outp has 6 + 4 + 1 = 11 fF, outm 1 + 9 = 10 fF and
xcmfb_s1 2.5 fF; vref and the supplies are driven, so they need no load.
"""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "wireloads")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import wireloads  # noqa: E402


def femto(farads):
    """pytest.approx's default absolute tolerance of 1e-12 would pass any femtofarads."""
    return pytest.approx(farads, rel=1e-9, abs=0)


def run(deck, extracted="core.spice"):
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "wireloads.py"),
                           os.path.join(CASES, deck), os.path.join(CASES, extracted)],
                          capture_output=True, text=True)


def test_totals_sum_every_capacitor_on_a_net():
    totals = wireloads.extracted_totals(os.path.join(CASES, "core.spice"))
    assert totals["outp"] == femto(11e-15)
    assert totals["outm"] == femto(10e-15)
    assert totals["xcmfb_s1"] == femto(2.5e-15)
    assert totals["vss"] == femto(45.5e-15)


def test_values_with_suffixes():
    assert wireloads.value("12f", "x") == femto(12e-15)
    assert wireloads.value("0.0028p", "x") == femto(2.8e-15)
    assert wireloads.value("9.2e-15", "x") == femto(9.2e-15)
    with pytest.raises(wireloads.CheckError):
        wireloads.value("1meg", "x")


def test_loads_within_tolerance_pass():
    result = run("good.sp")
    assert result.returncode == 0, result.stderr
    assert "6 wire loads in 2 copies" in result.stdout


@pytest.mark.parametrize("deck, net", [("high.sp", "outm"), ("low.sp", "outp")])
def test_a_load_off_by_a_quarter_fails(deck, net):
    result = run(deck)
    assert result.returncode == 1
    assert net in result.stderr


def test_a_missing_load_fails():
    result = run("missing.sp")
    assert result.returncode == 1
    assert "copy a: xcmfb_s1 has no load" in result.stderr


def test_a_net_not_in_the_extraction_fails():
    result = run("unknown.sp")
    assert result.returncode == 1
    assert "xcmfb_s3 is not a net" in result.stderr
    assert "copy c: xcmfb_s1 has no load" in result.stderr


@pytest.mark.parametrize("deck, extracted", [("garbled.sp", "core.spice"), ("none.sp", "core.spice"),
                                             ("good.sp", "core_garbled.spice"), ("good.sp", "absent.spice"),
                                             ("absent.sp", "core.spice")])
def test_garbled_or_missing_input_fails(deck, extracted):
    result = run(deck, extracted)
    assert result.returncode == 2
    assert "wireloads.py:" in result.stderr
