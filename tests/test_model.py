"""The model's equations on a synthetic comparator whose answers are known."""

import json
import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import trip  # noqa: E402

CASES = Path(__file__).parent / "cases"

# A linear preamp: vd = sum of S_g (g - g_az) + vd_az_static about the auto-zero point.
SLOPES = {"inap": 48.0, "inam": -50.0, "inbp": -46.0, "inbm": 50.2}
AZ = {"inap": 1.90, "inam": 1.91, "inbp": 1.92, "inbm": 1.93}
RAMP_RATIO = 0.45
SIGNAL_RATIO = 0.4509  # Csig / Cramp = 1.002
RESET_RATIO = 0.45
VD_AZ_STATIC = 0.012
RESIDUE = 0.5e-3  # V at the output
LATCH = -20e-3  # V of output change since auto-zero at the flip
TAU = 45e-9


def vd_static(gates):
    return VD_AZ_STATIC + sum(SLOPES[g] * (gates[g] - AZ[g]) for g in SLOPES)


DRIFT = {"inap": 0.0, "inam": 0.0, "inbp": 0.0, "inbm": 0.0}  # V/s of each floating gate while held


def synthetic(injection_az=None, injection_s1=-0.2e-3, coupling=0.1e-3, drift=None):
    """Sampling moments, sweeps and levels that a linear comparator would give."""
    injection_az = injection_az or {"inap": 1e-3, "inam": 1.2e-3, "inbp": 0.9e-3, "inbm": 1.1e-3}
    drift = drift or DRIFT
    vref, vreset, pix, r0 = 1.7, 1.7, 0.7, 0.5
    moments = {name: [] for name in ("az_end", "released", "phi1_off", "s1_on", "s1_off", "s2_settled", "trip_level",
                                     "held")}
    levels, transfers = {}, []
    for number, fpn in enumerate(trip.FPN):
        vrst, vsig = vreset + fpn, pix + fpn
        g = dict(AZ)
        common = {"outp": 1.9 + VD_AZ_STATIC / 2 + RESIDUE / 2, "outm": 1.9 - VD_AZ_STATIC / 2 - RESIDUE / 2,
                  "latchp": 0.9, "latchm": 0.9, "pix": vrst, "ramp": r0}
        moments["az_end"].append({**g, **common, "prst": vref, "psig": vref})
        g = {k: v + injection_az[k] for k, v in g.items()}
        moments["released"].append({**g, **common, "prst": vref, "psig": vref})
        g["inap"] += coupling
        moments["phi1_off"].append({**g, **common, "prst": vref, "psig": vref})
        g["inbm"] += RESET_RATIO * (vrst - vref)
        moments["s1_on"].append({**g, **common, "prst": vrst, "psig": vref})
        g["inbm"] += injection_s1
        moments["s1_off"].append({**g, **common, "prst": vrst + injection_s1 / RESET_RATIO, "psig": vref})
        g["inam"] += SIGNAL_RATIO * (vsig - vref)
        moments["s2_settled"].append({**g, **common, "prst": vrst, "psig": vsig, "pix": vsig})
        ramp_t = r0 + vreset - pix
        g["inam"] += RAMP_RATIO * (ramp_t - r0)
        moments["trip_level"].append({**g, **common, "prst": vrst, "psig": vsig, "pix": vsig, "ramp": ramp_t})
        held = {k: v + drift[k] * 5.4e-6 for k, v in g.items()}
        moments["held"].append({**held, **common, "prst": vrst, "psig": vsig, "pix": vsig, "ramp": ramp_t})
        levels.update({f"vrst_{number}": vrst, f"vsig_{number}": vsig, f"r0_{number}": r0})
        inam = numpy.linspace(g["inam"] - 3e-3, g["inam"] + 3e-3, 301)
        transfers.append([list(inam), [vd_static({**g, "inam": x}) for x in inam]])
    frequency = numpy.logspace(3, 9, 241)
    corner = 1 / (2 * math.pi * TAU)
    gain = abs(SLOPES["inam"]) / numpy.sqrt(1 + (frequency / corner) ** 2)
    return {
        "moments": moments, "levels": levels, "transfers": transfers,
        "slopes": SLOPES, "response": [list(frequency), list(gain)],
        "vd_az_static": VD_AZ_STATIC, "vd_az_forced": 0.0,
        "ac_dividers": {"a_ramp": RAMP_RATIO, "a_signal": SIGNAL_RATIO},
        "feedback": {"inap": 0.0, "inam": 0.0, "inbp": 0.0, "inbm": 0.0},
        "latch_flip": 0.0, "thermal_uv": {"27": 190.0, "85": 210.0}, "unit_f": 400e-15,
        "transistors": {"trip_mv": 0.0, "shift50_mv": 0.0, "shift100_mv": 0.0},
        "fingerprint_difference": 0.0, "trip_fine": 0.05e-3, "strobe_after_step": 80e-9, "step_period": 100e-9,
        "trip_steps": 120, "first_strobe": 1080e-9, "level_time": 1575e-9, "held_time": 6975e-9,
    }


def with_latch(measured):
    """Place the forced run's flip so that the output change at the flip is LATCH."""
    lag = trip.staircase_lag(measured["trip_fine"], TAU, 80e-9, 100e-9)
    at = measured["moments"]["trip_level"][0]
    inam_flip = at["inam"] + (LATCH - (vd_static(at) - measured["vd_az_forced"])) / SLOPES["inam"]
    measured["latch_centre"] = at["inam"] - 0.3e-3
    measured["latch_flip"] = (inam_flip - measured["latch_centre"]) / RAMP_RATIO + lag
    return measured


def expected_gain():
    return SLOPES["inam"] * RAMP_RATIO


def test_each_term_has_its_known_size_and_sign():
    result = trip.evaluate(with_latch(synthetic()))
    parts = result["terms_mv"][0]
    gain = expected_gain()
    assert parts["ratio"] == pytest.approx((SIGNAL_RATIO / RAMP_RATIO - 1) * 1.0 * 1e3, abs=1e-6)
    injection = -sum(SLOPES[g] * d for g, d in {"inap": 1e-3, "inam": 1.2e-3, "inbp": 0.9e-3, "inbm": 1.1e-3}.items())
    assert parts["injection_az"] == pytest.approx(injection / gain * 1e3, rel=1e-6)
    assert parts["injection_s1"] == pytest.approx(-SLOPES["inbm"] * -0.2e-3 / gain * 1e3, rel=1e-6)
    assert parts["coupling"] == pytest.approx(-SLOPES["inap"] * 0.1e-3 / gain * 1e3, rel=1e-6)
    assert parts["residue"] == pytest.approx(RESIDUE / gain * 1e3, rel=1e-3)
    assert parts["latch"] == pytest.approx(LATCH / gain * 1e3, rel=1e-3)
    assert parts["offset"] == pytest.approx(0, abs=1e-9)
    # a linear preamp leaves nothing to the pairs' large-signal term
    assert parts["pair"] == pytest.approx(0, abs=2e-4)
    assert result["model"]["trip_mv"] == pytest.approx(sum(parts.values()), abs=1e-9)


def test_hold_drift_counts_to_the_trip_benchs_strobe():
    """inbm drifting up 20 uV/us must be met by more ramp; the trip bench strobes its ideal
    trip 60 steps in, at 7.08 us, 5.505 us after the trip level is read."""
    plain = trip.evaluate(with_latch(synthetic()))
    drifting = trip.evaluate(with_latch(synthetic(drift={**DRIFT, "inbm": 20.0})))
    hold = drifting["terms_mv"][0]["hold"]
    weight = -SLOPES["inbm"] / expected_gain()
    error = drifting["model"]["trip_mv"] * 1e-3
    expected = weight * 20.0 * (1080e-9 + 100e-9 * (60 + error / 0.05e-3) - 1575e-9) * 1e3
    assert hold > 0 and hold == pytest.approx(expected, rel=1e-3)
    assert drifting["model"]["trip_mv"] - plain["model"]["trip_mv"] == pytest.approx(hold, rel=1e-3)
    assert plain["terms_mv"][0]["hold"] == 0


def test_outputs_coupling_onto_the_gates():
    """With inbp following outp by 1e-3, the outputs' move from the sampling run's reading to
    the latch's threshold moves inbp, which the ramp must meet through B's weight."""
    plain = with_latch(synthetic())
    coupled = with_latch(synthetic())
    coupled["feedback"] = {"inap": 0.0, "inam": 0.0, "inbp": 1e-3, "inbm": 0.0}
    base, result = trip.evaluate(plain), trip.evaluate(coupled)
    at = plain["moments"]["trip_level"][0]
    outputs = plain["moments"]["az_end"][0]
    target = outputs["outp"] - outputs["outm"] + LATCH
    expected = (target - (at["outp"] - at["outm"])) * (-SLOPES["inbp"] / expected_gain()) * 1e-3 * 1e3
    assert result["terms_mv"][0]["outputs"] == pytest.approx(expected, rel=1e-4)
    assert result["model"]["trip_mv"] - base["model"]["trip_mv"] == pytest.approx(expected, rel=1e-4)
    assert base["terms_mv"][0]["outputs"] == 0


def test_signs_follow_the_moves():
    plain = trip.evaluate(with_latch(synthetic(injection_s1=0.0)))["terms_mv"][0]
    pushed = trip.evaluate(with_latch(synthetic(injection_s1=+0.4e-3)))["terms_mv"][0]
    # charge that lifts inbm must be met by more ramp on inam: the trip rises
    assert pushed["injection_s1"] > 0 and plain["injection_s1"] == pytest.approx(0, abs=1e-9)
    assert pushed["injection_s1"] == pytest.approx(-SLOPES["inbm"] * 0.4e-3 / expected_gain() * 1e3, rel=1e-6)


def test_offset_moves_both_pairs_alike():
    """The offset reaches inam through the signal divider and inbm through the reset divider; the
    synthetic pairs and dividers differ by a few per cent, so the shift is several mV."""
    result = trip.evaluate(with_latch(synthetic()))
    shift = result["model"]["shift50_mv"]
    # B pair: -S_bm RESET_RATIO fpn / gain; the signal plate: -SIGNAL_RATIO fpn / RAMP_RATIO
    expected = (-SLOPES["inbm"] * RESET_RATIO * 0.05 / expected_gain() - SIGNAL_RATIO / RAMP_RATIO * 0.05) * 1e3
    assert shift == pytest.approx(expected, abs=0.01)
    assert result["model"]["shift100_mv"] == pytest.approx(2 * expected, abs=0.02)
    # the same shift, as the offset term of the second conversion against the first's
    parts = result["terms_mv"]
    assert parts[1]["offset"] - parts[0]["offset"] == pytest.approx(expected, abs=0.01)
    assert parts[1]["coupling"] == pytest.approx(parts[0]["coupling"], abs=1e-6)


def test_lag_of_a_staircase():
    tau = 45e-9
    expected = 1e-3 * math.exp(-80 / 45) / (1 - math.exp(-100 / 45))
    assert trip.staircase_lag(1e-3, tau, 80e-9, 100e-9) == pytest.approx(expected, rel=1e-12)
    assert trip.staircase_lag(1e-3, 10e-9, 80e-9, 100e-9) < 1e-6
    with pytest.raises(trip.ModelError):
        trip.staircase_lag(1e-3, 0, 80e-9, 100e-9)


def test_time_constant_of_one_pole():
    measured = synthetic()
    tau, dc = trip.time_constant(*measured["response"])
    assert tau == pytest.approx(TAU, rel=0.01)
    assert dc == pytest.approx(50, rel=1e-3)
    with pytest.raises(trip.ModelError):
        trip.time_constant([1e3, 1e4, 1e5], [1, 1, 1])


def test_crossing_found_and_refused():
    inam = numpy.linspace(1.899, 1.901, 21)
    assert trip.static_crossing(inam, -50 * (inam - 1.9), -0.01) == pytest.approx(1.9002, abs=1e-9)
    assert trip.static_crossing(inam[::-1], -50 * (inam[::-1] - 1.9), -0.01) == pytest.approx(1.9002, abs=1e-9)
    with pytest.raises(trip.ModelError):
        trip.static_crossing(inam, -50 * (inam - 1.9), -1.0)
    with pytest.raises(trip.ModelError):
        trip.static_crossing(inam, (inam - 1.9) ** 2, 0.0)


@pytest.mark.parametrize("error50, error100, worst", [(0.1, -0.25, -0.25), (-0.25, 0.1, -0.25), (0.3, -0.2, 0.3)])
def test_worst_error_in_both_orders(error50, error100, worst):
    transistors = {"shift50_mv": 0.5, "shift100_mv": 1.0}
    model = {"shift50_mv": 0.5 + error50, "shift100_mv": 1.0 + error100}
    assert trip.worst_error(model, transistors) == pytest.approx(worst)


def test_frozen_noise_known_answer():
    measured = synthetic()
    measured["slopes"] = {"inap": 50.0, "inam": -50.0, "inbp": -50.0, "inbm": 50.0}
    noise = trip.frozen_noise(measured, 0.5, 0.5)
    kt = trip.BOLTZMANN * (27 + trip.KELVIN)
    # four gates of 800 fF, each weighed 1 / 0.5 to the ramp; the held plate 200 fF, weighed 1
    az = math.sqrt(4 * kt / 800e-15 / 0.25) * 1e6
    s1 = math.sqrt(kt / 200e-15) * 1e6
    assert noise["27"]["frozen_az"] == pytest.approx(az, rel=1e-9)
    assert noise["27"]["frozen_s1"] == pytest.approx(s1, rel=1e-9)
    assert noise["27"]["total"] == pytest.approx(math.sqrt(190.0 ** 2 + az ** 2 + s1 ** 2), rel=1e-9)
    assert noise["85"]["frozen"] > noise["27"]["frozen"]


def test_parameter_file_missing_or_garbled(tmp_path):
    with pytest.raises(trip.ModelError):
        trip.load(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{ not json")
    with pytest.raises(trip.ModelError):
        trip.load(garbled)
    short = tmp_path / "short.json"
    measured = synthetic()
    del measured["slopes"]
    short.write_text(json.dumps(measured))
    with pytest.raises(trip.ModelError):
        trip.load(short)
    stored = tmp_path / "whole.json"
    stored.write_text(json.dumps(with_latch(synthetic())))
    assert trip.evaluate(trip.load(stored))["model"]["trip_mv"] == pytest.approx(
        trip.evaluate(with_latch(synthetic()))["model"]["trip_mv"])


def test_a_failed_transistor_trip_leaves_the_model_but_no_error():
    assert trip.worst_error({"shift50_mv": 0.1, "shift100_mv": 0.2}, {"error": "q never went high"}) is None
    measured = with_latch(synthetic())
    measured["transistors"] = {"error": "q never went high in the window"}
    result = trip.evaluate(measured)
    printed = trip.figures(result)
    assert "shift_error_mv" not in printed and "model_shift50_mv" in printed
    assert not any(name.startswith("transistor_") for name in printed)
