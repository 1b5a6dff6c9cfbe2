import sys
from pathlib import Path

import pytest

HERE = Path(__file__).parent
CASES = HERE / "cases" / "coupling"
DECIDE = HERE / "cases" / "coupling_decide"
ARRAY = HERE / "cases" / "coupling_array"
sys.path.insert(0, str(HERE.parent / "layout"))
import centroid  # noqa: E402
import coupling  # noqa: E402


def core(text):
    return coupling.Core(coupling.capacitances(text))


def rows(text):
    return {name: (figure, met, detail) for name, figure, _, met, detail in coupling.report(core(text))}


def with_extra(extra):
    return (CASES / "clean.spice").read_text().replace(".ends", extra + "\n.ends")


def run(netlist, pending="pending_empty", *more):
    return coupling.main(["coupling.py", str(CASES / netlist), str(CASES / pending), *more])


# SUMMED TRIP

def test_clean_core_meets_every_budget():
    found = rows((CASES / "clean.spice").read_text())
    assert all(met for _, met, _ in found.values())
    assert found["output_wiring"][0] == pytest.approx(4.6)
    assert run("clean.spice") == 0


def test_reset_plate_beside_signal_plate():
    # 0.5 fF from the signal plate, which falls 1 V after S1 opens, onto the held reset plate:
    # -0.5 fF V / 219 fF at a 1 V signal, nothing at 0 V
    found = rows((CASES / "prst_fault.spice").read_text())
    assert found["trip_1v"][:2] == (pytest.approx(2.283, abs=0.002), False)
    assert found["trip_1v"][2].startswith("-2.283")
    assert found["trip_0v"][:2] == (pytest.approx(0.0, abs=1e-9), True)
    assert run("prst_fault.spice") == 1


def test_listed_misses_do_not_fail():
    assert run("prst_fault.spice", "pending_waived") == 0


def test_cancels_at_one_signal_and_not_at_the_other():
    # pix onto gate A+ falls with the signal, phi1_b onto it rises by AVDD at the end of phi1:
    # 0.33 fF x -1 V against 0.1 fF x 3.3 V cancels at a 1 V signal and leaves 0.825 mV at 0 V
    found = rows(with_extra("C90 pix inap 0.33f\nC91 phi1_b inap 0.1f"))
    assert found["trip_1v"][:2] == (pytest.approx(0.0, abs=1e-9), True)
    assert found["trip_0v"][:2] == (pytest.approx(0.825), False)
    assert found["trip_0v"][2].startswith("+0.825")


def test_phase_line_sign_and_size():
    # s2 rises by AVDD after S1 opens: onto A- it acts on 400 fF with A-'s sign
    assert coupling.term(0.1, "s2", "inam", 0.0) == pytest.approx(-0.825)
    # onto B- after S1 opens it acts on 214 fF, before (phi1) on 400 fF
    assert coupling.term(0.1, "s2", "inbm", 0.0) == pytest.approx(0.1 * 3.3 / 214 * 1e3)
    assert coupling.term(0.1, "phi1", "inbm", 0.0) == pytest.approx(-0.825)
    # sh rises before S1 opens and falls after: on B- the two moves do not cancel
    assert coupling.term(0.1, "sh", "inbm", 0.0) == pytest.approx(0.1 * 3.3 * (1 / 400 - 1 / 214) * 1e3)
    assert coupling.term(0.1, "sh", "inap", 0.0) == pytest.approx(0.0, abs=1e-12)
    # charge onto the reset plate before S1 opens goes to the pixel
    assert coupling.term(0.1, "phi1", "prst", 0.0) == 0.0
    assert coupling.term(0.1, "s1", "prst", 0.0) == pytest.approx(-0.1 * 3.3 / 219 * 1e3)


def test_signal_and_ramp_fringes_are_inside_the_sum():
    # the ramp unit's own fringe 0.4 fF larger: the conversion gain falls by 0.1 %, -1 mV at 1 V
    shift1 = coupling.trip(core(with_extra("C90 inam ramp 0.4f")), 1.0) - coupling.trip(core((CASES / "clean.spice").read_text()), 1.0)
    shift0 = coupling.trip(core(with_extra("C90 inam ramp 0.4f")), 0.0) - coupling.trip(core((CASES / "clean.spice").read_text()), 0.0)
    assert shift1 == pytest.approx(-1.0)
    assert shift0 == pytest.approx(0.0, abs=1e-12)


def test_phase_charge_through_the_outputs():
    # phi_az_b onto outp before the switches open reaches inam and inbm's partner inbp: both
    # negative, 0.1 fF x 3.3 V x 0.6 x 0.21 / 400 fF
    expected = -0.1 * 3.3 * coupling.BEFORE["phi_az_b"] * coupling.SHARED / 400 * 1e3
    assert coupling.term(0.1, "phi_az_b", "outp", 0.0) == pytest.approx(expected)
    assert coupling.term(0.1, "phi_az_b", "outm", 0.0) == pytest.approx(-expected)
    assert coupling.term(0.1, "s2", "outp", 0.0) == 0.0
    shift = coupling.trip(core(with_extra("C90 phi_az_b outp 0.1f")), 0.0) - coupling.trip(core((CASES / "clean.spice").read_text()), 0.0)
    assert shift == pytest.approx(expected)


def test_output_coupling_onto_a_gate_moves_nothing():
    assert coupling.trip(core(with_extra("C90 outp inbp 0.5f")), 1.0) == pytest.approx(
        coupling.trip(core((CASES / "clean.spice").read_text()), 1.0))


def test_compensation_cancels_at_every_signal():
    # S1's own 0.087 fF onto the reset plate against 0.159 fF onto gate B+
    found = core(with_extra("C90 pix xsampler_prst 0.087f\nC91 pix inbp 0.1589f"))
    assert coupling.trip(found, 1.0) == pytest.approx(coupling.trip(core((CASES / "clean.spice").read_text()), 1.0), abs=0.002)
    over = [row for row in coupling.diagnostics(found) if row[0] == ("pix",) and abs(row[3]) > coupling.SHARE]
    assert {row[1] for row in over} == {("prst",), ("inap", "inbp")}


def test_diagnostic_limits_follow_the_sum():
    limits = {(group, nodes): limit for group, nodes, _, _, limit in coupling.diagnostics(core((CASES / "clean.spice").read_text()))}
    # one 1 V net onto the reset plate at a quarter of 0.12 mV: 0.03 mV x 219 fF / 1 V
    assert limits[(("pix",), ("prst",))] == pytest.approx(0.00657)
    assert limits[(("phi_az", "phi_az_b"), ("inap", "inbp"))] == pytest.approx(0.03 * 400 / 3.3 / 1e3)
    assert limits[(("psig", "ramp"), ("inap", "inbp"))] == pytest.approx(0.012)


@pytest.mark.parametrize("first, second", [(3.0, 0.0), (0.0, 3.0)])
def test_gate_totals_against_their_partners(first, second):
    found = rows(with_extra(f"C90 inam vss {first + 0.01}f\nC91 inbm vss {second + 0.01}f"))
    figure, met, detail = found["gate_totals"]
    # clean.spice: inam 2.0 + 0.01 + 18.3 + 18.3 + 10.1 = 48.71 fF, inbm 2.2 + 0.01 + 10.3 + 18.3 + 18.2 = 49.01 fF
    assert figure == pytest.approx(abs(48.71 + first - 49.01 - second))
    assert not met
    assert detail.startswith("inam")


@pytest.mark.parametrize("pair_a, pair_b", [(14.2, 10.5), (10.5, 14.2)])
def test_gate_pairs_differ_either_way(pair_a, pair_b):
    text = (CASES / "clean.spice").read_text()
    text = text.replace("C24 inap inam 10.1f", f"C24 inap inam {pair_a}f").replace("C25 inbp inbm 10.3f", f"C25 inbp inbm {pair_b}f")
    figure, met, _ = rows(text)["gate_pairs"]
    assert figure == pytest.approx(3.7)
    assert not met


@pytest.mark.parametrize("outp, outm", [(7.0, 4.0), (4.0, 7.0)])
def test_worst_output_in_both_orders(outp, outm):
    text = (CASES / "clean.spice").read_text().replace("C6 outp vss 4.0f", f"C6 outp vss {outp}f").replace("C7 outm vss 4.1f", f"C7 outm vss {outm}f")
    figure, met, detail = rows(text)["output_wiring"]
    assert figure == pytest.approx(max(outp, outm) + 0.5)
    assert detail.endswith("outp" if outp > outm else "outm")


# INPUTS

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


def test_a_net_of_unknown_swing_fails(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(with_extra("C90 mystery inbm 0.01f"))
    assert coupling.main(["coupling.py", str(netlist), str(CASES / "pending_empty")]) == 2


# DECIDE RUNS

def test_decide_runs_are_read_beside_the_prediction(capsys):
    assert run("clean.spice", "pending_empty", "--decide", str(DECIDE / "tt_pix_0.7"), str(DECIDE / "tt_pix_1.7")) == 0
    out = capsys.readouterr().out
    predicted = coupling.trip(core((CASES / "clean.spice").read_text()), 1.0)
    assert f"signal 1.000 V, static trip +0.125 mV; this report {predicted:+.3f} mV" in out
    assert "signal 0.000 V, static trip +0.725 mV" in out
    assert coupling.static_trip(DECIDE / "tt_pix_0.7") == (pytest.approx(1.0), pytest.approx(0.124693))


@pytest.mark.parametrize("folder", ["no_trip", "garbled", "absent"])
def test_bad_decide_run_fails(folder):
    assert run("clean.spice", "pending_empty", "--decide", str(DECIDE / folder)) == 2


# CAPACITOR ARRAY

def test_common_centroid_placement_has_no_broken_rule():
    cells = centroid.read((ARRAY / "common_centroid.tsv").read_text())
    assert len(cells) == 16
    assert centroid.problems(cells) == []
    assert all(dx == 0 and dy == 0 for _, dx, dy in centroid.offsets(cells))
    neighbours = {plate for _, _, plate in centroid.reset_neighbours(cells)}
    assert neighbours == {"vref"}


def test_a_swapped_half_is_found():
    # the row-2 reset half swapped with the A+ half under it (rows 12 um apart): the reset plate's
    # centroid moves by half of 12 um, A+ and B- by a quarter, and the reset half touches both the
    # signal and the ramp halves
    cells = centroid.read((ARRAY / "reset_beside_signal.tsv").read_text())
    offsets = {label: (dx, dy) for label, dx, dy in centroid.offsets(cells)}
    assert offsets["plate prst"] == (0.0, -6.0)
    assert offsets["gate inap"] == (0.0, 3.0)
    assert offsets["gate inbm"] == (0.0, -3.0)
    found = centroid.problems(cells)
    assert any("beside XCsig1 on psig" in problem for problem in found)
    assert any(problem.startswith("gate inbm off centre") for problem in found)
    assert any(problem.startswith("rst against sig") for problem in found)


def test_centroid_of_a_known_table():
    text = "a\tA+\tinap\tvref\t0\t0\nb\tA+\tinap\tvref\t2\t0\nc\tsig\tinam\tpsig\t0\t4\nd\tramp\tinam\tramp\t2\t4\n"
    offsets = {label: (dx, dy) for label, dx, dy in centroid.offsets(centroid.read(text))}
    assert offsets["gate inap"] == (0.0, -2.0)
    assert offsets["plate psig"] == (-1.0, 2.0)
    assert offsets["plate ramp"] == (1.0, 2.0)


@pytest.mark.parametrize("table", ["garbled.tsv", "absent.tsv"])
def test_bad_table_fails(table):
    assert centroid.main(["centroid.py", str(ARRAY / table)]) == 2
