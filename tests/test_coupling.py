import sys
from pathlib import Path

import pytest

HERE = Path(__file__).parent
CASES = HERE / "cases" / "coupling"
sys.path.insert(0, str(HERE.parent / "layout"))
import coupling  # noqa: E402


def rows(text):
    return {name: (figure, met, detail) for name, figure, _, met, detail in coupling.report(coupling.capacitances(text))}


def run(netlist, pending="pending_empty"):
    return coupling.main(["coupling.py", str(CASES / netlist), str(CASES / pending)])


def test_clean_core_meets_every_budget():
    found = rows((CASES / "clean.spice").read_text())
    assert all(met for _, met, _ in found.values())
    assert found["output_wiring"][0] == pytest.approx(4.6)
    assert run("clean.spice") == 0


def test_reset_plate_beside_signal_plate():
    # 0.5 fF from the signal plate, which falls 1 V, onto the held reset plate: -0.5 fF V / 219 fF
    found = rows((CASES / "prst_fault.spice").read_text())
    assert found["prst_wiring"][:2] == (pytest.approx(0.5), False)
    assert found["systematic_trip"][0] == pytest.approx(2.283, abs=0.002)
    assert found["systematic_trip"][2].startswith("-2.283")
    assert run("prst_fault.spice") == 1


def test_listed_misses_do_not_fail():
    assert run("prst_fault.spice", "pending_waived") == 0


def test_phase_line_sign_and_size():
    base = (CASES / "clean.spice").read_text().replace(".ends", "")
    terms = coupling.systematic_terms(lambda a, b: 0.1 if (a, b) == ("s2", "inam") else 0.0)
    assert terms["inam"] == pytest.approx(-0.825)
    assert terms["inbm"] == 0
    terms = coupling.systematic_terms(lambda a, b: 0.1 if (a, b) == ("s2", "inbm") else 0.0)
    assert terms["inbm"] == pytest.approx(0.1 * 3.3 / 214 * 1e3)
    found = rows(base + "C90 s2 inam 0.1f\n")
    assert found["phase_partners"][:2] == (pytest.approx(0.1), False)
    assert found["phase_partners"][2] == "s2 to inam against inbm"


@pytest.mark.parametrize("first, second", [(0.30, 0.25), (0.25, 0.30)])
def test_worst_gate_coupling_in_both_orders(first, second):
    base = (CASES / "clean.spice").read_text().replace(".ends", "")
    found = rows(base + f"C90 pix inam {first}f\nC91 outp inbm {second}f\n")
    figure, met, detail = found["gate_wiring"]
    assert figure == pytest.approx(0.30)
    assert not met
    assert detail == ("pix to inam" if first > second else "outp to inbm")


def test_units_and_continuations():
    assert coupling.farads("2.1f") == pytest.approx(2.1e-15)
    assert coupling.farads("0.3fF") == pytest.approx(0.3e-15)
    assert coupling.farads("1e-15") == pytest.approx(1e-15)
    assert coupling.farads("c=4p") == pytest.approx(4e-12)
    pairs = coupling.capacitances("C1 a\n+ b 2f\nC2 b a 1f\n")
    assert pairs[frozenset(("a", "b"))] == pytest.approx(3.0)


@pytest.mark.parametrize("netlist", ["garbled.spice", "no_prst.spice", "absent.spice"])
def test_bad_input_fails(netlist):
    assert run(netlist) == 2


def test_netlist_without_capacitors_fails():
    with pytest.raises(coupling.NetlistError):
        coupling.capacitances("M1 d g s b nfet\n")


def test_own_units_are_not_wiring():
    # the clean core's 18.3 fF between the signal plate and gate A- is that unit's own fringe
    found = rows((CASES / "clean.spice").read_text())
    assert found["gate_wiring"][0] < 0.2
    assert found["unit_fringe"][:2] == (pytest.approx(0.1), True)
    base = (CASES / "clean.spice").read_text().replace(".ends", "")
    assert rows(base + "C90 inam ramp 0.4f\n")["unit_fringe"][:2] == (pytest.approx(0.3), False)


@pytest.mark.parametrize("pair_a, pair_b", [(14.2, 10.5), (10.5, 14.2)])
def test_gate_pairs_differ_either_way(pair_a, pair_b):
    text = (CASES / "clean.spice").read_text()
    text = text.replace("C24 inap inam 10.1f", f"C24 inap inam {pair_a}f").replace("C25 inbp inbm 10.3f", f"C25 inbp inbm {pair_b}f")
    figure, met, _ = rows(text)["gate_pairs"]
    assert figure == pytest.approx(3.7)
    assert not met


@pytest.mark.parametrize("extra_a, extra_b", [(3.0, 0.0), (0.0, 3.0)])
def test_gate_totals_against_their_partners(extra_a, extra_b):
    base = (CASES / "clean.spice").read_text().replace(".ends", "")
    found = rows(base + f"C90 inam vss {extra_a + 0.01}f\nC91 inbm vss {extra_b + 0.01}f\n")
    figure, met, detail = found["gate_totals"]
    # clean.spice: inam 2.0 + 0.01 + 18.3 + 18.2 + 10.1 = 48.61 fF, inbm 2.2 + 0.01 + 10.3 + 18.3 + 18.2 = 49.01 fF
    assert figure == pytest.approx(abs(48.61 + extra_a - 49.01 - extra_b))
    assert not met
    assert detail.startswith("inam")
