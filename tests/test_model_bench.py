"""The model bench's decks and the reading of its runs."""

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import bench, deck, summary  # noqa: E402

CASES = Path(__file__).parent / "cases"


# DECKS

def trip_instances():
    """The trip deck's own subcircuit calls, read straight from its files."""
    names = []
    for path in ("benches/phases.spice", "benches/supplies.spice", "spice/column.spice", "benches/trip.sp"):
        for line in deck.logical_lines(deck.ROOT / path):
            if line.lower().startswith(".control"):
                break
            if line[:1].lower() == "x":
                names.append((path, line.split()[0].lower()))
    return names


@pytest.mark.parametrize("extracted", [False, True])
def test_every_deck_keeps_the_trip_decks_instances_in_order(extracted):
    circuit = deck.trip_circuit(extracted)
    expected = deck.kit_instances(circuit)
    # in the order that trip.sp includes its files: the column, the phases, the supplies, its own
    found = {path: [name for where, name in trip_instances() if where == path] for path, _ in trip_instances()}
    assert expected == found["spice/column.spice"] + found["benches/supplies.spice"] + found["benches/trip.sp"]
    assert expected[-1] == "xdut" and "xcore" in expected
    for variant in (bench.static_phases(circuit), bench.transfer_run(circuit, synthetic_moments(), 1.8, (10, 10, 2))[0],
                    bench.latch_run(circuit, synthetic_moments()["trip_level"][0], 1.9, 0.45)[0],
                    bench.noise_run(circuit, extracted, 85, 1.8, 0.7)[0]):
        assert deck.kit_instances(variant) == expected


def test_extracted_names_follow_the_extraction():
    schematic = "\n".join(deck.trip_circuit(False))
    extracted = "\n".join(deck.trip_circuit(True))
    assert "xcore.xpreamp.r1 " in schematic and "xcore.xpreamp_r1 " in extracted
    assert "xcore.xpreamp." not in extracted
    assert deck.inner("xdut.xcore.xsampler.prst", True) == "xdut.xcore.xsampler_prst"
    assert deck.inner("xdut.xcore.xsampler.prst", False) == "xdut.xcore.xsampler.prst"


def test_only_ideal_sources_are_swapped():
    circuit = deck.trip_circuit(True)
    with pytest.raises(deck.DeckError):
        deck.replace_sources(circuit, {"xrpix": "xrpix pixs pix 0 sky130_fd_pr__res_high_po w=1 l=1"})
    with pytest.raises(deck.DeckError):
        deck.replace_sources(circuit, {"vnothere": "vnothere a 0 1"})
    swapped = deck.replace_sources(circuit, {"vavdd": "vavdd avdd 0 3.0"})
    assert "vavdd avdd 0 3.0" in swapped and len(swapped) == len(circuit)


def test_missing_include_fails(tmp_path):
    broken = tmp_path / "broken.sp"
    broken.write_text("* broken\n.include $ROOT/benches/absent.spice\n")
    with pytest.raises(deck.DeckError):
        deck.expand(broken)


def synthetic_moments():
    gates = {"inap": 1.9, "inam": 1.9, "inbp": 1.9, "inbm": 1.9}
    return {moment: [dict(gates) for _ in range(3)] for moment in bench.MOMENTS}


# READING RUNS

def test_scalars_read_and_refused(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time fp_a fp_b\n 0.0 1.865125054 1.9\n 1e-9 1.865125054 1.9\n")
    assert bench.scalars(good, ["fp_a", "fp_b"]) == {"fp_a": 1.865125054, "fp_b": 1.9}
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" fp_a fp_b\n 1.8 abc\n")
    with pytest.raises(bench.BenchError):
        bench.scalars(garbled, ["fp_a", "fp_b"])
    with pytest.raises(bench.BenchError):
        bench.scalars(good, ["fp_c"])
    with pytest.raises(bench.BenchError):
        bench.scalars(tmp_path / "absent.txt", ["fp_a"])


def test_another_draw_is_found_in_either_order():
    same = {"fp_inam": 1.865125054, "fp_outp": 1.865125061}
    other = {"fp_inam": 1.865125054, "fp_outp": 1.865225061}
    assert bench.same_sample({"trip": same, "transfer": dict(same)}) == 0
    with pytest.raises(bench.BenchError):
        bench.same_sample({"trip": same, "transfer": dict(same), "latch": other})
    with pytest.raises(bench.BenchError):
        bench.same_sample({"latch": other, "trip": same})
    near = {"fp_inam": 1.865125054 + 2e-6, "fp_outp": 1.865125061}
    assert bench.same_sample({"trip": same, "noise_27": near}) == pytest.approx(2e-6)


def test_unit_capacitor_from_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core inam inap\nX1 inam ramp sky130_fd_pr__cap_mim_m3_1 l=14 w=14\n"
                       "X2 vref vref sky130_fd_pr__cap_mim_m3_1 l=14 w=2\nX3 inap vref sky130_fd_pr__cap_mim_m3_1 l=14 w=14\n.ends\n")
    assert bench.unit_capacitance(netlist) == (14.0, 14.0, 1)
    # Two halves on each plate, as drawn in common centroid: the plate is their sum.
    netlist.write_text(".subckt core inam inap\nX1 inam ramp sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n"
                       "X2 inap vref sky130_fd_pr__cap_mim_m3_1 l=10 w=10\nX3 ramp inam sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n"
                       "X4 inam psig sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n.ends\n")
    assert bench.unit_capacitance(netlist) == (10.0, 10.0, 2)
    assert bench.unit_formula((10.0, 10.0, 2)).startswith("{2 * sw_cap_mim_ca")
    # No capacitor on the ramp.
    netlist.write_text(".subckt core inam inap\nX1 inam psig sky130_fd_pr__cap_mim_m3_1 l=14 w=14\n.ends\n")
    with pytest.raises(bench.BenchError):
        bench.unit_capacitance(netlist)
    netlist.write_text(".subckt core inam inap\nX1 inam ramp sky130_fd_pr__cap_mim_m3_1 l=14 w=14\n"
                       "X3 inap vref sky130_fd_pr__cap_mim_m3_1 l=12 w=12\n.ends\n")
    with pytest.raises(bench.BenchError):
        bench.unit_capacitance(netlist)


def test_outside_signoff_the_bench_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1
    assert "not run by signoff" in capsys.readouterr().err


# SUMMARY

def run_result(shift50, shift100, error, trip=0.1):
    terms = {name: 0.1 for name in ("ratio", "offset", "injection_az", "injection_s1", "coupling", "residue",
                                    "latch", "lag", "hold", "outputs", "pair")}
    noise = {"thermal": 180.0, "frozen": 340.0, "frozen_az": 310.0, "frozen_s1": 140.0, "total": 384.6}
    return {"model": {"trip_mv": trip, "shift50_mv": shift50, "shift100_mv": shift100},
            "transistors": {"trip_mv": trip, "shift50_mv": shift50 - error, "shift100_mv": shift100},
            "shift_error_mv": error, "terms_mv": [dict(terms)] * 3, "conversion_gain": 1.0002, "tau_ns": 45.0,
            "noise_uv": {"27": noise, "85": noise}}


def write_runs(root, errors):
    for name in summary.CORNERS:
        folder = root / "corners" / "spec" / "model" / name
        folder.mkdir(parents=True)
        (folder / "model_params.json").write_text(json.dumps(run_result(0.15, 0.3, 0.02)))
    for number, error in enumerate(errors, start=1):
        folder = root / "mc" / "spec" / "model" / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "model_params.json").write_text(json.dumps(run_result(0.1 * number, 0.2, error, trip=0.05 * number)))


def test_summary_passes_and_fails_on_the_limit(tmp_path):
    write_runs(tmp_path / "good", [0.05] * 10)
    assert summary.main(["summary.py", str(tmp_path / "good"), str(tmp_path / "good.json"), str(tmp_path / "good.png")]) == 0
    written = json.loads((tmp_path / "good.json").read_text())
    assert written["conversion_gain"]["mean"] == pytest.approx(1.0002)
    trips = [0.05 * n for n in range(1, 11)]
    corners, samples = summary.runs(tmp_path / "good")
    _, _, model_trip, _ = summary.breakdown(samples)
    assert model_trip["sigma"] == pytest.approx(float(__import__("numpy").std(trips, ddof=1)))
    write_runs(tmp_path / "bad", [0.05] * 9 + [-0.31])
    assert summary.main(["summary.py", str(tmp_path / "bad"), str(tmp_path / "bad.json"), str(tmp_path / "bad.png")]) == 1


def test_summary_refuses_a_missing_or_garbled_run(tmp_path):
    write_runs(tmp_path / "runs", [0.05] * 9)
    assert summary.main(["summary.py", str(tmp_path / "runs"), str(tmp_path / "s.json"), str(tmp_path / "s.png")]) == 1
    folder = tmp_path / "runs" / "mc" / "spec" / "model" / "tt_sample_10"
    folder.mkdir(parents=True)
    (folder / "model_params.json").write_text("{ garbled")
    assert summary.main(["summary.py", str(tmp_path / "runs"), str(tmp_path / "s.json"), str(tmp_path / "s.png")]) == 1
