"""Writes the noise bench's test folders noise_onepole/ and noise_switch/ beside this file.

Spectra with closed-form integrals, on the deck's grid (20 points a decade, 1 Hz to 1 GHz):
white densities behind one pole, a 1/f density, and a flat gain between a 2 Hz high-pass and a
1 MHz pole. Run it again after changing a constant; tests/test_noise.py imports the constants.
"""
import math
import os

GRID = [10 ** (k / 20) for k in range(0, 181)]
HIGH_PASS = 2.0
GAIN_POLE = 1e6

# noise_onepole: input pair (white behind one pole, plus 1/f) and a bias resistor (white)
ONEPOLE_GAIN = 4.0
ONEPOLE_CORNER = 1e6
PAIR_WHITE = 1e-14
PAIR_FLICKER = 1e-10
RESISTOR_WHITE = 2.5e-15
ONEPOLE_TEMP = 27.0

# noise_switch: input pair (white) and a fully-on switch whose channel thermal term is negative
SWITCH_GAIN = 2.0
SWITCH_TEMP = 85.0
SWITCH_GDS = 2.5e-4
SWITCH_RESISTANCE = 1e5
SWITCH_CORNER = 1e5
SWITCH_NEGATIVE = -3e-15
SWITCH_DRAIN = 1e-17

PAIR = "onoise.m.xcore.xpreamp.xma1.msky130_fd_pr__nfet_g5v0d10v5"
RESISTOR = "onoise_r.xbias.xr1.rbody"
SWITCH = "onoise.m.xcore.xsampler.xms2n.msky130_fd_pr__nfet_g5v0d10v5"


def one_pole(level, corner):
    return [level / (1 + (f / corner) ** 2) for f in GRID]


def flat_gain(level):
    return [level * (f / HIGH_PASS) / math.sqrt(1 + (f / HIGH_PASS) ** 2)
            / math.sqrt(1 + (f / GAIN_POLE) ** 2) for f in GRID]


def write_columns(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{n:<15}" for n in ["frequency"] + names) + "\n")
        for index, frequency in enumerate(GRID):
            values = [frequency] + [columns[n][index] for n in names]
            handle.write(" " + " ".join(f"{v: .8e}" for v in values) + "\n")


def density_file(path, terms, gain):
    """terms: {device total: {source suffix: density}}; writes totals, terms and the spectrum."""
    columns = {}
    spectrum = [0.0] * len(GRID)
    for total, sources in terms.items():
        device = [sum(values[i] for values in sources.values()) for i in range(len(GRID))]
        columns[total] = device
        for suffix, values in sources.items():
            columns[total + suffix] = values
            spectrum = [s + v for s, v in zip(spectrum, values)]
    ordered = {"frequency": list(GRID), "inoise_spectrum": [s / g ** 2 for s, g in zip(spectrum, gain)]}
    ordered.update(columns)
    ordered["onoise_spectrum"] = spectrum
    write_columns(path, ordered)


def main():
    here = os.path.dirname(os.path.abspath(__file__))

    folder = os.path.join(here, "noise_onepole")
    os.makedirs(folder, exist_ok=True)
    gain = flat_gain(ONEPOLE_GAIN)
    density_file(os.path.join(folder, "noise_density.txt"), {
        PAIR: {".1overf": [PAIR_FLICKER / f for f in GRID],
               ".id": one_pole(PAIR_WHITE, ONEPOLE_CORNER),
               ".rd": [0.0] * len(GRID)},
        RESISTOR: {"_1overf": [0.0] * len(GRID),
                   "_thermal": one_pole(RESISTOR_WHITE, ONEPOLE_CORNER)},
    }, gain)
    write_columns(os.path.join(folder, "noise_gain.txt"), {"gain": gain})
    with open(os.path.join(folder, "noise_op.txt"), "w") as handle:
        handle.write(f"temp_c {ONEPOLE_TEMP:g}\n")

    folder = os.path.join(here, "noise_switch")
    os.makedirs(folder, exist_ok=True)
    gain = flat_gain(SWITCH_GAIN)
    density_file(os.path.join(folder, "noise_density.txt"), {
        PAIR: {".1overf": [0.0] * len(GRID),
               ".id": one_pole(PAIR_WHITE, ONEPOLE_CORNER)},
        SWITCH: {".1overf": [0.0] * len(GRID),
                 ".id": one_pole(SWITCH_NEGATIVE, SWITCH_CORNER),
                 ".rd": one_pole(SWITCH_DRAIN, SWITCH_CORNER)},
    }, gain)
    write_columns(os.path.join(folder, "noise_gain.txt"), {"gain": gain})
    write_columns(os.path.join(folder, "noise_z_s2n.txt"),
                  {"z2": one_pole(SWITCH_RESISTANCE ** 2, SWITCH_CORNER)})
    with open(os.path.join(folder, "noise_op.txt"), "w") as handle:
        handle.write(f"temp_c {SWITCH_TEMP:g}\n")
        handle.write(f"switch s2 {SWITCH_GDS:g} noise_z_s2n.txt\n")


if __name__ == "__main__":
    main()
