# Runs outside CI

These records are too long for CI, so they are run by hand with the make targets below and
kept here. Every figure comes from the schematic (`--schematic`) of commit `0b88bb5`, whose
circuit is unchanged at `3adc425`, unless a section names another commit. The schematic is
the xschem netlists with junction areas and the gain resistor's sidewall estimate. The
core's and the phase lines' estimated wire loads left the SPICE levels when the core was
drawn, so these runs have none. Each record ran in a clean export of its commit
(`git archive`), with `runs/crossings.toml` and the Makefile section added. The crossings
and corners sections describe the core before its mending (section 8 of the architecture)
and were not rerun on it. The sections on mismatch, the model, the conversion sweep and the
planted faults are on the extracted core of the mended design, commit `4a27579`, and say
which run made each figure; the mismatch section keeps, below its new record, the
investigation made on the core as drawn at `a396ec0`.

## Mismatch (`make mc`, `make mc_corners`)

`make mc` runs the `trip` bench at tt (3.3 V, 1.8 V, 27 C), pix 0.7 V, four conversions at
0, +50, +100 and -50 mV of pixel offset, with seeds 1 to 200 on the extracted core (the bias,
latch, level shifters and NOR gate stay schematics). `make mc_corners` runs seeds 1 to 30
at ss_cold and at ff_hot. `MC_FLAGS=--schematic` puts the schematic core in place of the
extraction, and `MC_CORES` sets the cores (2 unless given):

    signoff sim signoff/kokcolumncds.toml trip --corner tt --samples 200 -j 2 --out build/mc/run
    python3 benches/mismatch.py --samples 200 build/mc/run/spec/trip build/mc/trip.csv doc/trip_histogram.png

`benches/mismatch.py` reads each sample's seed from the deck that signoff wrote and its
`trip_mv` and `shift50_mv` from the post script's output, and takes the corner from the
sample folders' names and the netlist from the cells signoff wrote (extracted where they hold
no preamp subcircuit). It writes every seed's figures to `trip.csv`, draws the histogram and
prints the mean, sigma, mean +- 3 sigma and worst seed of each figure, then names every
sample farther than 4 sigma from the mean of the other samples, in sigmas of the others
(leaving the sample out keeps it from widening its own yardstick), and lists every seed
again. A sample without both figures, samples of two corners or two netlists, or fewer than
three samples fail the whole record. The worst `trip_mv` is the one farthest from the mean,
which the sigma row bounds; the worst `shift50_mv` is the one farthest from zero, which the
+-2 mV row bounds.

### The record on the mended core

Both targets ran in a clean clone of commit `4a27579` (the design of the README's results;
later commits changed documents and analysis scripts only), the extracted core with the
other blocks as schematics, on 8 cores, right after that commit's CI run:

    make mc MC_CORES=8            (200 seeds and the nominal run at tt, 1 h 31 min)
    make mc_corners MC_CORES=8    (30 seeds and the nominal run at ss_cold and at ff_hot, 28 min)
    python3 model/units.py build/mc/run/spec/trip build/units_mc200/units.csv

Every one of the 263 runs gave a trip inside the bench's +-5 mV window. signoff judged the
same rows over each record as CI judges its 30 seeds:

| record | samples | trip mean | trip sigma | trip, mean +- 3 sigma | shift50, mean +- 3 sigma | worst trip (seed) | worst shift50 (seed) | beyond 4 sigma |
|---|---|---|---|---|---|---|---|---|
| tt, `make mc` | 200 | -0.008 mV | 0.594 mV | -1.79 to +1.77 mV | -1.27 to +1.32 mV | +1.74 mV (10) | +1.4 mV (189) | none |
| ss_cold, `make mc_corners` | 30 | +0.005 mV | 0.545 mV | -1.63 to +1.64 mV | -1.66 to +1.45 mV | +1.65 mV (10) | -1.20 mV (1) | none |
| ff_hot, `make mc_corners` | 30 | -0.057 mV | 0.627 mV | -1.94 to +1.82 mV | -1.35 to +1.12 mV | +1.84 mV (10) | -0.90 mV (1) | none |

Limits: `trip_sigma` at most 1 mV, `fpn_shift_mc` -2 to 2 mV at mean +- 3 sigma; both met in
every record; at ss_cold the 50 mV shift's low end (-1.66 mV) has the least margin. The
corners reuse seeds 1 to 30, so seeds 10 and 1 lead there as in CI's tt run: each seed draws
the same devices, and the corner moves a seed's trip by 0.4 mV at most (mean -0.00 mV at
ss_cold and -0.06 mV at ff_hot against tt).
`doc/trip_histogram.png` is the tt record's histogram. At tt no trip lies
beyond 3 sigma of the mean (the farthest, seeds 10 and 158, at +2.95 and -2.94 sigma); the
30-seed tail of the core before its mending (seed 12 at +2.17 mV) is gone with the redrawn
array's draws, not by a change that targets it.

### What makes the trip's spread

The capacitor ratio, as before the mending. Each plate is now two 10 x 10 um halves, each
drawn by the kit with a relative sigma of 0.0047 / sqrt(100 um^2) = 0.047 %; a plate of two
has 0.033 % and Csig / Cramp 0.047 %, 0.47 mV at the bench's 1 V signal. `model/units.py`
loads each sample's own deck, prints the halves' capacitances as the kit drew them and
sums each plate: over the 200 seeds the ratio term (Csig / Cramp - 1) x 1 V has a sigma of
0.48 mV and a correlation of 0.81 with the trip; the rest (injection, the latch's offset over
the preamp's gain, couplings) has 0.35 mV. The five largest trips from the mean are each
led by the ratio (ratio term, rest, in mV): seed 10 +1.15 and +0.59, seed 158 -1.30 and
-0.45, seed 93 -1.22 and -0.33, seed 51 -0.78 and -0.67, seed 114 -1.19 and -0.16. No rest
lies beyond 2.7 of its own sigma (the largest, seed 159, -0.91 mV). CI's seeds 1 to 30 draw
the ratio at 0.51 mV, near the population's.

The model bench split seed 10, the largest trip of CI's seeds, into its terms (`model/seed.py`
on its sample folder): ratio +1.08 mV, the latch's offset over the gain +0.30 mV, the outputs
+0.21 mV, auto-zero injection +0.18 mV, S1's injection -0.18 mV, the rest within 0.1 mV;
the model's trip +1.62 mV against the transistors' +1.74 mV.

The 50 mV shift's spread is a different mechanism: the pixel offset moves the reset plate,
weighed by pair B, and the signal plate, weighed by pair A, and the two weights differ: the
pairs' transconductances and the reset-to-signal ratio. The model's offset term for 100 mV is
+1.4 mV without mismatch and +0.5 to +2.7 mV over CI's 10 model seeds, against couplings of
about -1 mV (`doc/datasheet.md`). Seed 189's shift is the largest and is not
linear in the offset: +1.4 mV for +50 mV, +3.4 mV for +100 mV, -0.7 mV for -50 mV. The model bench split it (`model/seed.py`, its trip within 0.02 mV of the
transistors'): at +100 mV the offset term gives +2.87 mV, the pairs' large-signal remainder
+1.27 mV (at +50 mV only +0.28 mV, hence the curvature), the outputs +0.34 mV and the
couplings -1.34 mV; the model's shifts fall 0.15 and 0.22 mV short of the transistors' (the
`model_agreement_mc` limit is 0.3 mV).
Its +100 mV conversion tripped +4.25 mV from the ideal, inside the +-5 mV staircase by
0.75 mV; the +-3 mV staircase of earlier runs would have lost it.

Every seed of the tt record, in mV (trip, `shift50_mv` the larger in magnitude of the +50 and
-50 mV shifts, and the ratio term from `model/units.py`; the rest is trip less ratio):

| seed | trip | shift50 | ratio | seed | trip | shift50 | ratio | seed | trip | shift50 | ratio | seed | trip | shift50 | ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | -1.15 | -0.9 | -0.85 | 2 | -0.15 | -0.2 | -0.03 | 3 | -0.55 | +0.3 | -0.40 | 4 | -0.55 | +0.5 | -0.39 |
| 5 | -0.15 | +0.4 | -0.06 | 6 | -0.35 | +0.5 | -0.33 | 7 | +0.25 | -0.0 | +0.02 | 8 | +0.45 | +0.4 | +0.19 |
| 9 | +0.05 | -0.1 | -0.12 | 10 | +1.74 | +0.7 | +1.15 | 11 | -0.05 | -0.5 | -0.18 | 12 | +0.45 | +0.2 | +0.33 |
| 13 | +0.35 | -0.1 | +0.12 | 14 | +0.25 | -0.4 | +0.87 | 15 | +0.35 | -0.6 | +0.41 | 16 | +0.75 | +0.3 | +0.75 |
| 17 | -0.35 | -0.2 | -0.07 | 18 | -0.55 | -0.4 | -0.16 | 19 | -0.15 | -0.3 | -0.15 | 20 | +0.15 | +0.3 | +0.13 |
| 21 | -0.15 | -0.3 | -0.31 | 22 | -0.15 | -0.3 | +0.02 | 23 | +0.25 | -0.4 | +0.14 | 24 | -0.45 | +0.8 | -0.51 |
| 25 | +0.35 | -0.5 | +0.82 | 26 | +0.05 | -0.2 | -0.22 | 27 | -0.05 | +0.1 | -0.62 | 28 | +0.45 | +0.5 | +0.14 |
| 29 | +0.25 | -0.7 | +0.55 | 30 | -1.15 | -0.4 | -1.28 | 31 | +0.54 | +0.1 | +0.25 | 32 | -0.05 | +0.5 | +0.39 |
| 33 | +0.24 | +0.3 | +0.24 | 34 | +0.25 | +0.4 | -0.06 | 35 | +1.25 | +0.6 | +1.06 | 36 | -0.15 | -0.2 | -0.19 |
| 37 | -0.25 | -0.4 | -0.19 | 38 | -0.15 | +0.6 | -0.52 | 39 | -0.05 | -0.7 | -0.06 | 40 | +0.55 | -0.3 | -0.30 |
| 41 | -0.35 | +0.7 | +0.14 | 42 | +0.65 | -0.4 | +0.10 | 43 | +0.25 | +0.5 | -0.12 | 44 | +0.85 | +0.3 | +0.74 |
| 45 | +0.75 | -0.1 | +0.17 | 46 | -0.35 | +0.5 | -0.27 | 47 | +0.15 | +0.4 | +0.32 | 48 | -0.15 | +0.2 | -0.61 |
| 49 | +0.25 | -0.3 | +0.43 | 50 | -0.35 | +0.3 | -0.04 | 51 | -1.45 | -0.9 | -0.78 | 52 | +0.05 | +0.1 | +0.18 |
| 53 | -0.15 | +0.2 | +0.02 | 54 | +0.65 | -0.4 | +0.55 | 55 | +0.25 | -0.6 | +0.40 | 56 | +0.95 | -0.2 | +0.73 |
| 57 | -0.55 | -0.1 | +0.03 | 58 | +1.15 | +0.2 | +1.09 | 59 | -0.65 | -0.1 | -0.36 | 60 | -0.15 | -0.4 | -0.11 |
| 61 | +0.55 | +0.2 | +0.18 | 62 | +0.15 | -0.3 | +0.35 | 63 | +0.15 | -0.1 | -0.01 | 64 | -1.06 | +0.7 | -0.33 |
| 65 | +0.55 | +0.1 | +0.44 | 66 | -0.25 | +0.2 | -0.37 | 67 | +0.14 | -0.8 | +0.01 | 68 | +0.14 | +0.5 | -0.10 |
| 69 | +0.35 | +0.3 | +0.28 | 70 | +0.45 | -0.1 | +0.24 | 71 | +0.45 | +0.4 | +0.85 | 72 | -0.45 | -0.3 | +0.00 |
| 73 | -0.05 | -0.1 | +0.19 | 74 | +0.55 | +0.1 | -0.08 | 75 | -0.55 | -0.5 | -0.61 | 76 | -0.45 | +0.5 | -0.67 |
| 77 | -0.55 | -0.5 | -0.39 | 78 | -0.55 | +0.6 | -0.57 | 79 | +0.45 | +0.8 | -0.39 | 80 | +0.25 | +0.8 | -0.18 |
| 81 | -0.05 | -0.7 | +0.03 | 82 | -0.15 | -0.3 | +0.08 | 83 | +0.85 | +0.5 | +0.14 | 84 | -0.25 | +0.3 | -0.12 |
| 85 | -0.65 | +0.1 | -0.37 | 86 | +0.24 | +0.6 | +0.27 | 87 | -1.25 | +0.6 | -0.82 | 88 | -0.35 | +0.2 | -0.07 |
| 89 | +0.35 | +0.3 | -0.00 | 90 | +0.65 | +0.8 | +0.15 | 91 | -0.65 | +0.6 | -0.03 | 92 | -0.15 | -0.3 | +0.34 |
| 93 | -1.55 | -0.5 | -1.22 | 94 | +0.25 | -0.4 | +0.59 | 95 | -1.15 | -0.8 | -1.06 | 96 | +0.75 | +0.2 | +0.17 |
| 97 | +1.05 | -0.2 | +1.02 | 98 | +0.45 | +0.1 | -0.05 | 99 | +0.45 | +0.6 | -0.05 | 100 | +0.04 | -0.8 | +0.01 |
| 101 | -0.35 | +0.8 | -0.11 | 102 | -0.65 | -0.1 | -0.80 | 103 | -0.05 | -0.4 | +0.24 | 104 | +0.05 | -0.4 | +0.11 |
| 105 | +0.25 | -0.5 | +0.44 | 106 | -0.25 | -0.2 | +0.16 | 107 | +1.15 | +0.3 | +0.72 | 108 | -1.15 | -0.1 | -0.63 |
| 109 | +0.35 | +0.3 | +0.52 | 110 | +1.05 | -0.3 | +0.88 | 111 | +0.15 | +0.5 | +0.21 | 112 | -0.75 | +0.2 | -0.75 |
| 113 | +0.04 | -0.3 | +0.23 | 114 | -1.35 | +0.4 | -1.19 | 115 | +0.75 | +0.2 | +0.26 | 116 | +1.04 | +0.3 | +0.60 |
| 117 | -0.65 | +0.9 | -0.97 | 118 | +0.05 | -0.3 | +0.01 | 119 | -0.45 | -0.3 | -0.28 | 120 | +0.05 | +0.2 | -0.50 |
| 121 | -0.15 | +0.5 | +0.03 | 122 | -0.65 | +0.3 | -0.16 | 123 | +0.45 | +0.5 | +0.13 | 124 | +0.35 | +0.3 | +0.25 |
| 125 | +0.85 | -0.3 | +0.87 | 126 | +0.35 | -0.3 | +0.55 | 127 | -0.65 | +0.1 | -0.58 | 128 | +0.15 | -0.1 | +0.22 |
| 129 | -0.65 | +0.4 | -0.29 | 130 | +0.25 | -0.2 | +0.33 | 131 | +0.25 | -0.1 | -0.26 | 132 | +0.05 | +0.2 | -0.32 |
| 133 | -0.96 | +0.5 | -0.76 | 134 | -0.05 | +0.3 | -0.48 | 135 | +0.75 | +0.2 | +0.62 | 136 | +0.15 | -0.4 | -0.32 |
| 137 | -1.15 | -0.2 | -0.78 | 138 | +0.45 | +0.5 | -0.34 | 139 | -0.05 | -0.4 | -0.05 | 140 | -0.06 | +0.3 | -0.38 |
| 141 | -0.56 | -0.0 | -0.60 | 142 | -0.35 | +0.1 | -0.23 | 143 | -0.05 | -0.2 | +0.37 | 144 | +0.15 | -0.4 | -0.09 |
| 145 | +0.74 | -0.2 | +0.56 | 146 | -0.45 | -0.7 | -0.14 | 147 | +0.05 | -0.2 | -0.18 | 148 | -0.25 | +0.1 | -0.31 |
| 149 | +0.25 | +0.4 | +0.39 | 150 | -0.26 | -0.2 | -0.03 | 151 | -0.85 | -0.1 | -0.60 | 152 | -0.05 | +0.8 | +0.07 |
| 153 | -0.55 | -0.1 | -0.24 | 154 | +0.95 | +0.2 | +0.14 | 155 | -0.45 | -0.3 | -0.48 | 156 | -0.55 | +0.4 | -0.30 |
| 157 | -0.15 | -0.2 | -0.66 | 158 | -1.76 | +0.3 | -1.30 | 159 | -0.85 | +0.3 | +0.06 | 160 | +0.15 | +0.3 | +0.49 |
| 161 | +0.65 | +0.4 | -0.21 | 162 | +0.35 | +0.8 | +0.03 | 163 | -0.15 | +0.5 | -0.62 | 164 | -1.35 | -0.4 | -1.08 |
| 165 | -1.05 | -0.6 | -0.44 | 166 | -0.75 | -0.3 | -0.52 | 167 | -0.45 | -0.4 | -0.03 | 168 | +0.45 | -0.1 | +0.15 |
| 169 | -0.75 | +0.5 | -0.74 | 170 | +0.45 | -0.4 | +0.31 | 171 | -0.16 | +0.7 | +0.27 | 172 | -0.65 | -0.5 | -0.91 |
| 173 | -0.05 | +0.4 | -0.18 | 174 | -1.05 | -0.7 | -0.81 | 175 | +0.95 | -0.6 | +0.68 | 176 | +0.65 | -0.3 | +0.99 |
| 177 | -0.05 | -0.4 | +0.08 | 178 | +0.45 | +0.3 | +0.49 | 179 | -0.65 | -0.5 | -0.19 | 180 | -0.36 | +0.4 | -0.67 |
| 181 | +0.05 | +0.2 | +0.38 | 182 | -0.55 | -0.2 | -0.51 | 183 | +0.65 | -0.2 | +0.67 | 184 | -0.05 | -0.2 | +0.40 |
| 185 | +0.45 | -0.5 | +0.17 | 186 | -0.75 | -0.3 | -0.51 | 187 | -0.15 | -0.3 | -0.12 | 188 | -0.15 | +0.2 | +0.21 |
| 189 | +0.85 | +1.4 | +0.16 | 190 | +0.15 | +0.3 | -0.18 | 191 | +0.95 | +0.1 | +0.11 | 192 | +1.05 | +0.6 | +0.67 |
| 193 | +0.15 | -0.2 | +0.39 | 194 | +0.45 | -0.4 | +0.71 | 195 | +0.25 | +0.7 | -0.06 | 196 | -0.16 | -0.3 | -0.19 |
| 197 | +0.75 | +0.4 | -0.06 | 198 | -0.24 | -0.5 | +0.10 | 199 | +0.45 | -0.1 | +0.67 | 200 | +0.25 | -0.5 | -0.09 |

### Before the mending

The rest of this section is the investigation made on the core as drawn at commit `a396ec0`,
before its mending. Its per-seed figures hold for that core only: every change to the
extracted netlist's devices or their order deals every seed's draw afresh.

#### Wall time

One extracted `trip` run at a396ec0 took 172 to 176 s at tt, 176 s at ss_cold and 166 s at
ff_hot, each on one core with a second run beside it (`signoff sim ... trip --corner
ss_cold,ff_hot --samples 0 -j 2`, 3 min 0 s for both). The 30 CI seeds with their nominal
run took 47 min 23 s on 2 cores, 183 s a run. With that rate held:

| record | runs | 2 cores | 6 cores |
|---|---|---|---|
| `make mc`: 200 seeds at tt | 201 | 5 h 07 min | 1 h 42 min |
| `make mc_corners`: 30 seeds at ss_cold and at ff_hot | 2 x 31 | 1 h 35 min | 37 min |
| both | 263 | 6 h 41 min | 2 h 19 min |

At 6 cores a 30-seed record runs in 6 rounds of 6, so it takes about as long as 36 runs.
Whether the runs slow each other at 6 cores was not measured.

#### The 30 CI seeds on today's core

The `trip_sigma` row's own run: seeds 1 to 30 at tt on the core as drawn at commit `a396ec0`
(before the mending), extracted by signoff with capacitance (Magic), the other blocks their
schematics, in the work tree of that commit:

    signoff sim signoff/kokcolumncds.toml trip --corner tt --samples 30 -j 2 --out build/mc30
    python3 benches/mismatch.py --samples 30 build/mc30/spec/trip build/mc30/trip.csv build/mc30/trip_histogram.png
    python3 model/units.py build/mc30/spec/trip build/mc30/units.csv

It reproduced CI's figures: `trip_sigma` 0.788 mV (mean +0.174 mV), `fpn_shift_mc` -0.72 to
+0.92 mV, seeds 1 to 10 equal to the model record below to every printed digit. No sample lies
beyond 4 sigma of the others; the farthest are seed 12 (+2.94 sigma) and seed 13 (-2.16).
The ratio term is (Csig / Cramp - 1) times the 1 V signal, from the two units' capacitances as
the kit drew them in that sample (`model/units.py`, which loads the run's own deck and prints
them); the rest is the trip less that term.

| seed | trip_mv | shift50_mv | ratio term (mV) | rest (mV) |
|---|---|---|---|---|
| 1 | +0.024 | -0.20 | -0.13 | +0.16 |
| 2 | +0.626 | -0.10 | +0.78 | -0.15 |
| 3 | -0.327 | -0.15 | -0.11 | -0.22 |
| 4 | +0.275 | +0.20 | +0.65 | -0.37 |
| 5 | +0.225 | +0.60 | -0.14 | +0.36 |
| 6 | -0.175 | +0.20 | -0.75 | +0.58 |
| 7 | -0.327 | +0.10 | -0.79 | +0.46 |
| 8 | +0.224 | +0.50 | -0.23 | +0.46 |
| 9 | +0.574 | -0.50 | +0.24 | +0.33 |
| 10 | -0.426 | +0.35 | -0.88 | +0.46 |
| 11 | -0.276 | +0.45 | -0.59 | +0.31 |
| 12 | +2.175 | +0.20 | +1.56 | +0.61 |
| 13 | -1.377 | +0.55 | -0.67 | -0.71 |
| 14 | -1.026 | -0.15 | -0.67 | -0.36 |
| 15 | -0.027 | +0.20 | -0.23 | +0.20 |
| 16 | -0.124 | +0.15 | +0.14 | -0.26 |
| 17 | +0.324 | +0.20 | +0.48 | -0.15 |
| 18 | +0.825 | -0.00 | +0.42 | +0.40 |
| 19 | +0.675 | +0.05 | +0.63 | +0.05 |
| 20 | -0.376 | -0.15 | -0.36 | -0.02 |
| 21 | -0.577 | -0.10 | +0.19 | -0.77 |
| 22 | -0.377 | -0.15 | +0.11 | -0.48 |
| 23 | +1.525 | -0.40 | +1.00 | +0.53 |
| 24 | +0.826 | -0.15 | +0.08 | +0.75 |
| 25 | +0.724 | +0.35 | +0.45 | +0.27 |
| 26 | +0.326 | +0.20 | +0.08 | +0.24 |
| 27 | -1.225 | -0.00 | -1.21 | -0.01 |
| 28 | +0.173 | +0.05 | +0.30 | -0.12 |
| 29 | +1.324 | +0.45 | +0.53 | +0.79 |
| 30 | +1.023 | +0.25 | +0.61 | +0.42 |

#### What makes the outliers

The capacitor ratio. The signal and ramp plates are one 400 fF MIM unit each, and the kit
draws each unit's capacitance with a relative sigma of 0.0047 / sqrt(area in um^2), 0.033 %
for a 14 x 14 um unit, so Csig / Cramp has a sigma of 0.047 % and the trip at a 1 V signal
0.47 mV. Over the 30 CI seeds the ratio term alone has a sigma of 0.62 mV and a correlation of
0.85 with the trip; the rest has 0.41 mV. The CI seeds simply draw the ratio wide:

| seeds | ratio term sigma, extracted (mV) | trip sigma, extracted (mV) | ratio term sigma, schematic (mV) |
|---|---|---|---|
| 1 to 10 | 0.57 | 0.38 | 0.42 |
| 11 to 30 | 0.64 | 0.93 | 0.54 |
| 1 to 30 | 0.62 | 0.79 | 0.50 |
| 31 to 60 | 0.33 | 0.48 (review) | 0.38 |
| 1 to 200 | 0.50 | not run | 0.44 |

The units were drawn for seeds 1 to 200 from the nominal deck of each run with mismatch
switched on and the seed set as signoff sets them (`python3 model/units.py --seeds 200
build/mc30/spec/trip build/units200/extracted.csv`, and the same on the nominal folder of a
`--schematic` trip run); for seeds 1 to 30 these draws equal those of the samples themselves
exactly. Seed 12 draws the largest ratio of all 200 seeds on the extracted core: the signal
unit +0.096 % and the ramp unit -0.060 %, a ratio 3.2 sigma high, +1.56 mV. The 200-seed
schematic record's -2.32 mV sample is seed 12 too, where the schematic draws the largest
ratio of its 200 seeds the other way (signal -0.072 %, ramp +0.081 %, -1.53 mV). The two
netlists draw the units at different places in the seed's sequence, and their ratio draws
are uncorrelated over the 200 seeds (r = -0.05), so we found no link between the two.
Seed 12's trip is that ratio plus 1.5 sigma of the rest, on the same side.

The model bench split each CI seed's trip into its terms (`python3 model/seed.py
build/mc30/spec/trip/tt_sample_N build/seeds/sN`, the model bench on the sample's own header
and cells, which refuses a run whose transistors' trip differs from the trip bench's by more
than 0.1 uV; every seed matched; then `python3 model/terms.py build/seeds/s*`). Ramp-referred
mV at pix 0.7 V without offset, in the groups of the trip-sigma budget. The first row is the
nominal run, without mismatch; the mean and sigma are over seeds 1 to 30. The model takes the
ratio from AC on inam, so its ratio term also holds the extraction's own +0.18 mV:

| seed | trip, transistors | trip, model | capacitor ratio | injection mismatch | latch offset over gain | pair and tail | coupling and offset | hold drift and lag |
|---|---|---|---|---|---|---|---|---|
| nominal | +0.12 | +0.17 | +0.18 | +0.26 | +0.01 | +0.00 | -0.38 | +0.09 |
| 1 | +0.02 | +0.01 | +0.05 | +0.17 | +0.06 | -0.00 | -0.37 | +0.09 |
| 2 | +0.63 | +0.60 | +0.93 | -0.03 | +0.01 | -0.00 | -0.41 | +0.10 |
| 3 | -0.33 | -0.34 | +0.08 | +0.09 | -0.19 | +0.00 | -0.40 | +0.08 |
| 4 | +0.27 | +0.31 | +0.80 | -0.03 | -0.14 | +0.00 | -0.42 | +0.10 |
| 5 | +0.22 | +0.24 | +0.05 | +0.05 | +0.36 | -0.00 | -0.32 | +0.10 |
| 6 | -0.18 | -0.14 | -0.54 | +0.25 | +0.36 | -0.00 | -0.30 | +0.08 |
| 7 | -0.33 | -0.33 | -0.57 | +0.70 | -0.19 | -0.00 | -0.35 | +0.08 |
| 8 | +0.22 | +0.23 | -0.04 | +0.35 | +0.16 | +0.00 | -0.35 | +0.10 |
| 9 | +0.57 | +0.54 | +0.42 | +0.26 | +0.11 | +0.00 | -0.36 | +0.10 |
| 10 | -0.43 | -0.42 | -0.66 | +0.20 | +0.26 | -0.00 | -0.30 | +0.08 |
| 11 | -0.28 | -0.26 | -0.38 | +0.36 | +0.01 | -0.00 | -0.34 | +0.08 |
| 12 | +2.17 | +2.04 | +1.68 | +0.17 | +0.41 | +0.00 | -0.37 | +0.15 |
| 13 | -1.38 | -1.28 | -0.45 | -0.02 | -0.44 | +0.00 | -0.42 | +0.05 |
| 14 | -1.03 | -0.99 | -0.46 | +0.15 | -0.34 | +0.00 | -0.41 | +0.06 |
| 15 | -0.03 | -0.03 | -0.04 | +0.37 | -0.09 | +0.00 | -0.37 | +0.09 |
| 16 | -0.12 | -0.11 | +0.31 | +0.38 | -0.44 | -0.00 | -0.45 | +0.08 |
| 17 | +0.32 | +0.30 | +0.64 | +0.11 | -0.14 | +0.00 | -0.41 | +0.10 |
| 18 | +0.82 | +0.80 | +0.59 | +0.31 | +0.16 | -0.00 | -0.37 | +0.11 |
| 19 | +0.67 | +0.67 | +0.78 | +0.17 | +0.01 | -0.00 | -0.41 | +0.11 |
| 20 | -0.38 | -0.36 | -0.16 | +0.13 | -0.04 | +0.00 | -0.37 | +0.08 |
| 21 | -0.58 | -0.56 | +0.37 | +0.05 | -0.59 | +0.00 | -0.46 | +0.07 |
| 22 | -0.38 | -0.37 | +0.29 | +0.08 | -0.39 | +0.00 | -0.43 | +0.08 |
| 23 | +1.52 | +1.45 | +1.13 | +0.42 | +0.16 | +0.00 | -0.40 | +0.13 |
| 24 | +0.83 | +0.81 | +0.25 | +0.42 | +0.36 | +0.00 | -0.33 | +0.11 |
| 25 | +0.72 | +0.69 | +0.61 | +0.41 | -0.04 | +0.00 | -0.40 | +0.11 |
| 26 | +0.33 | +0.31 | +0.26 | +0.25 | +0.06 | +0.00 | -0.37 | +0.10 |
| 27 | -1.23 | -1.20 | -0.98 | +0.00 | +0.06 | +0.00 | -0.34 | +0.06 |
| 28 | +0.17 | +0.17 | +0.47 | +0.20 | -0.19 | +0.00 | -0.41 | +0.10 |
| 29 | +1.32 | +1.28 | +0.69 | +0.46 | +0.36 | +0.00 | -0.35 | +0.12 |
| 30 | +1.02 | +0.97 | +0.76 | +0.29 | +0.16 | +0.00 | -0.36 | +0.12 |
| mean | +0.17 | +0.17 | +0.23 | +0.23 | -0.00 | +0.00 | -0.38 | +0.09 |
| sigma | 0.79 | 0.75 | 0.60 | 0.17 | 0.27 | 0.00 | 0.04 | 0.02 |

The model's trip follows the transistors' within 0.13 mV in every seed. Over these seeds the
ratio has a sigma of 0.60 mV, the latch's offset over the preamp's gain 0.27 mV and the
injection 0.17 mV. The couplings, the hold drift and the lag are nearly the same in every
seed, and auto-zero stores the pairs' and tails' mismatch. The ratio carries the outliers:
the three largest ratio terms (seeds 12, 23 and 27) give three of the five largest trips, and
the other two (seeds 13 and 14) add the latch's offset (-0.44 and -0.34 mV) to a ratio term
of -0.45 mV.

One term lies far from the others' spread, and its trip does not show it. Seed 7's auto-zero
injection is +1.15 mV against +0.61 +- 0.12 mV in the other 29 seeds (4.5 sigma of the
others), and its trip (-0.33 mV) hides it behind a ratio term of -0.57 mV. The auto-zero
dummies are small devices (W/L 1/0.5 PMOS and 0.5/0.5 NMOS), whose thresholds the kit draws
with a sigma of 17 and 16 mV. In seed 7, inap's PMOS dummy drew -46 mV, its NMOS dummy -24 mV
and inam's PMOS dummy +32 mV, and each moves the trip up (printed with `print @m...[delvto]`
on the seed's deck, by hand). S1's own injection stays between -0.56 and -0.28 mV in every
seed (-0.38 mV nominal), so no switch edge changes its order under mismatch.

The latch's input reset is not the cause at tt. `model/probe.py` reran seeds 12 and 13 with
the latch inputs saved (`python3 model/probe.py build/mc30/spec/trip/tt_sample_12
build/probe/s12`; the trips equal the trip bench's): the 2.9 to 4.2 mV that each conversion
leaves across the latch inputs falls to 0.002 to 0.003 mV by 1 ns before auto-zero ends, and
their mean returns to vcm2 within 0.03 mV. The first conversion starts from an operating point
solved in auto-zero, so its `trip_mv` could not show a reset that fails; only the shifts could,
and the model, which has no memory in the latch, matches them within 0.05 mV in these two
seeds and within 0.11 mV in all 30.
At ss_cold, where the review found the switches off, this was not run.

So the tail is no fault of a circuit. It is the kit's MIM mismatch on one unit a plate, and
the fixed CI seeds happen to hold the widest ratio draw of 200. From the 200 seeds' ratio
and the CI seeds' rest, the trip sigma of the population on today's extracted core is about
sqrt(0.50^2 + 0.41^2) = 0.65 mV, which meets the specification's 1 mV and the plan's
0.8 mV. A 30-seed row then reads 0.48 to 0.82 mV in 95 % of draws. The planned array of
sixteen 200 fF halves keeps the ratio's sigma (two halves a plate), so the mended core will
keep this term. To take it down, the signal and ramp plates need more area, from 0.47 mV
(the kit's figure) to 0.33 mV at twice the area and 0.24 mV at four times, and each gate's
other units must grow with them to keep the partner gates equal. The next terms are the
latch's offset over the preamp's gain (0.27 mV over these seeds) and the auto-zero dummies'
thresholds (0.15 mV), which larger dummies and switches would shrink at the cost of more
charge to cancel.

#### The first record, on the schematic

The 200-seed record of commit `0b88bb5`'s schematic, whose circuit `a396ec0` keeps, in a
clean export of that commit with `benches/mismatch.py` added (the script as it was then,
without the outlier list):

    signoff sim signoff/kokcolumncds.toml trip --corner tt --schematic --samples 200 -j 4 --out build/mc_lead/run
    python3 benches/mismatch.py --samples 200 build/mc_lead/run/spec/trip build/mc/trip.csv doc/trip_histogram.png

It took 2 h 18 min on 4 cores, which two CI runs shared for an hour of it.
`doc/trip_histogram.png` is still this record's.

| figure | mean | sigma | mean - 3 sigma | mean + 3 sigma | worst seed | limit | verdict |
|---|---|---|---|---|---|---|---|
| `trip_mv` | +0.007 mV | 0.578 mV | -1.73 mV | +1.74 mV | 12 (-2.32 mV) | sigma <= 1 mV | met |
| `shift50_mv` | +0.148 mV | 0.270 mV | -0.66 mV | +0.96 mV | 88 (+0.95 mV) | -2 to 2 mV | met |

signoff judged the same rows over the 200 samples: `trip_sigma` 0.578 mV and `fpn_shift_mc`
-0.66 to +0.96 mV, both met. All 200 trips fell inside the trip bench's +-3 mV window. Seed
12 reran alone on the same schematic gave -2.325 mV; the model bench split it into -1.53 mV of
ratio, -0.33 mV of latch offset over gain, -0.45 mV of injection, +0.04 mV of couplings and
+0.02 mV of hold drift and lag, -2.25 mV in all (`model/seed.py` on a sample folder made
from the nominal `--schematic` run's deck with mismatch on and seed 12). The extracted 30 seeds' wider sigma (0.79 mV) comes from their
ratio draws, not from the extraction.

Earlier runs of this record on the schematic of `afd0ad4`, before the preamp was mended,
stopped before they finished and are no record.

## Crossings of the ranges (`make crossings`)

The specification's ranges allow corners beyond the three that CI runs. We ran each block's
shortest bench, and `decide` and `column` at pix 0.7 V, once at each of these:

| crossing | process | temp | AVDD | DVDD | passives |
|---|---|---|---|---|---|
| `x_slow_cold` | ss | -40 C | 3.0 V | 1.62 V | high |
| `x_fast_hot_low` | ff | 85 C | 3.0 V | 1.62 V | low |
| `x_slow_passives_low` | ss | -40 C | 3.0 V | 1.62 V | low |
| `x_fast_passives_high` | ff | 85 C | 3.6 V | 1.98 V | high |

`x_slow_cold` is the same corner as CI's `ss_cold`. The corners live in `runs/crossings.toml`,
which includes `signoff/kokcolumncds.toml` and adds them with two benches, so CI never runs
them. The latch and level-shifter decks in `tests/blocks/` set their own kit section,
temperature and supplies, which signoff refuses, so make turns them into copies under
`build/crossings/decks/` that leave these to the corner (AVDD from `vdd`).

    signoff sim runs/crossings.toml gain loops startup latch_tran lshift_tran --schematic \
      --corner x_slow_cold,x_fast_hot_low,x_slow_passives_low,x_fast_passives_high --samples 0 -j 2 --out build/crossings/blocks
    signoff sim runs/crossings.toml decide column --schematic \
      --corner x_slow_cold,x_fast_hot_low,x_slow_passives_low,x_fast_passives_high --at pix=0.7 --samples 0 -j 2 --out build/crossings/pixel

Run on 2026-12-23 in 6 min 50 s on 2 cores. Every block worked at every crossing, and every
row met its limit. The level shifter has no passives, so its figures at
`x_slow_passives_low` equal those at `x_slow_cold`.

| bench | crossing | figures | verdict |
|---|---|---|---|
| `gain` | `x_slow_cold` | 40.15 dB, tau 40.3 ns | met (`preamp_gain` >= 34 dB) |
| `gain` | `x_fast_hot_low` | 35.23 dB, tau 31.0 ns | met, least margin |
| `gain` | `x_slow_passives_low` | 37.80 dB, tau 27.8 ns | met |
| `gain` | `x_fast_passives_high` | 37.65 dB, tau 44.6 ns | met |
| `loops` | `x_slow_cold` | CMFB 90.1 deg, auto-zero 92.9 deg | met (both >= 45 deg) |
| `loops` | `x_fast_hot_low` | CMFB 72.0 deg, auto-zero 88.9 deg | met |
| `loops` | `x_slow_passives_low` | CMFB 89.4 deg, auto-zero 91.6 deg | met |
| `loops` | `x_fast_passives_high` | CMFB 66.7 deg, auto-zero 89.0 deg | met, least CMFB margin |
| `startup` | `x_slow_cold` | 2.68 us | met (`startup` <= 5 us) |
| `startup` | `x_fast_hot_low` | 1.53 us | met |
| `startup` | `x_slow_passives_low` | 2.03 us | met |
| `startup` | `x_fast_passives_high` | 1.63 us | met |
| `latch_tran` | `x_slow_cold` | 6 of 6 signs right, decision 9.18 / 8.98 ns, 5.2 mV in, ratio 0.307, load 10.5 fF, nodes 0.36 to 1.06 V | works, no row |
| `latch_tran` | `x_fast_hot_low` | 6 of 6, 4.94 / 4.88 ns, 4.5 mV, ratio 0.263, 8.3 fF, 0.33 to 1.00 V | works, no row |
| `latch_tran` | `x_slow_passives_low` | 6 of 6, 15.1 / 14.8 ns, 4.4 mV, ratio 0.264, 7.6 fF, 0.39 to 1.02 V | works, no row; slowest |
| `latch_tran` | `x_fast_passives_high` | 6 of 6, 3.97 / 3.93 ns, 5.4 mV, ratio 0.311, 11.4 fF, 0.30 to 1.24 V | works, no row |
| `lshift_tran` | `x_slow_cold` | out 0.88 / 0.83 ns, outb 0.92 / 0.80 ns, skew 0.040 / 0.031 ns, static 0.01 nA | works, no row |
| `lshift_tran` | `x_fast_hot_low` | out 0.72 / 0.69 ns, outb 0.75 / 0.66 ns, skew 0.030 / 0.024 ns, static 19.5 nA | works, no row |
| `lshift_tran` | `x_slow_passives_low` | as `x_slow_cold` | works, no row |
| `lshift_tran` | `x_fast_passives_high` | out 0.59 / 0.55 ns, outb 0.61 / 0.54 ns, skew 0.019 / 0.015 ns, static 36.9 nA | works, no row |
| `decide` | `x_slow_cold` | 0 wrong of 120 strobes, resolve 2.07 ns, static trip -0.025 mV | met (`decision_1mv` 0) |
| `decide` | `x_fast_hot_low` | 0 of 120, 4.58 ns, -0.125 mV | met |
| `decide` | `x_slow_passives_low` | 0 of 120, 3.69 ns, -0.075 mV | met |
| `decide` | `x_fast_passives_high` | 0 of 120, 3.41 ns, +0.025 mV | met |
| `column` | `x_slow_cold` | code 17 = ideal at 0 and 50 mV offset, gain 1.000, latch inputs 0.66 to 1.30 V, 109.7 uW | met (`column_corners` +-1 LSB) |
| `column` | `x_fast_hot_low` | 0 LSB both, 1.000, 0.48 to 1.03 V, 111.7 uW | met |
| `column` | `x_slow_passives_low` | 0 LSB both, 1.000, 0.64 to 1.24 V, 109.7 uW | met |
| `column` | `x_fast_passives_high` | 0 LSB both, 1.000, 0.48 to 1.15 V, 135.6 uW | met |

Notes on the table:

- Latch decision times run from the strobe to q and to qb, with 20 mV held across the
  preamp outputs (4.4 to 5.4 mV at the latch inputs). Level-shifter delays are for the
  rising / falling input edge.
- The latch block is slowest at `x_slow_passives_low`: 15.1 ns with 4.4 mV at its inputs,
  against 9.2 ns at `x_slow_cold`. The staircase benches read q 15 ns after each strobe.
  In the column at the same crossing `decide` resolved in 3.7 ns. The preamp's ramp gain
  there is 31.1, so 1 mV of overdrive settles to about 31 mV across its outputs against the
  deck's 20 mV, and no row is at stake. It is recorded and left as it is.
- The latch inputs stayed inside 0.2 V to DVDD - 0.2 V in every column run (worst 1.30 V
  at DVDD 1.62 V).
- The power row holds at tt alone. At `x_fast_passives_high` the column took 135.6 uW.
- Earlier runs of the same target on the schematics of commits `afd0ad4` and `0cc199a`
  also met every row. At `afd0ad4`, before the latch's load change, the latch block took
  7.0 ns at `x_slow_passives_low`.

Not run at the crossings: `noise`, `trip`, `power` as its own bench, and the other latch
decks (`latch_hold`, `latch_offset`).

## Corners (`make corners`)

Every bench of `signoff/kokcolumncds.toml` at tt, ss_cold and ff_hot, without mismatch:

    signoff sim signoff/kokcolumncds.toml decide trip gain noise power loops startup column seq_bench \
      --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/corners

The bench list is read from the configuration. `--corner` replaces each row's own corners,
so the rows that CI holds at tt alone (`column_typ` with its 20 runs, `power`,
`fpn_shift_tt`) run at all three. It has not been run. CI runs the same benches at the
corners that each row names.

## Model (`make model`)

The `model` bench at the three corners and over seeds 1 to 10 at tt, on the extracted core:
these are CI's own runs, in the CI run of commit `4a27579` that the README's results name.
`make model` runs the same bench with the same corners and seeds; here its summary step ran
on CI's run folders, linked into the layout it expects:

    mkdir -p build/model_ci/corners/spec/model build/model_ci/mc/spec/model
    ln -s .../spec/model/tt build/model_ci/corners/spec/model/tt     # and ss_cold, ff_hot, tt_sample_1 to 10 under mc
    python3 model/summary.py build/model_ci build/model_ci/summary.json doc/model_agreement.png

Each run took 7.0 to 8.1 minutes on one core in CI, beside seven others.

Each run holds the trip deck itself (its transistors' trip, as the `trip` bench measures it,
on its 0.1 mV staircase), then the sampling run, the DC transfers, the forced-gate latch run
and the noise runs at 27 C and 85 C, all on the trip deck's instances in its order. Trip and
shifts in mV, ramp-referred; transistors against model; the error is the row's figure:

| run | trip, transistors | trip, model | shift 50 / 100, transistors | shift 50 / 100, model | error | fingerprint (uV) |
|---|---|---|---|---|---|---|
| tt | -0.0500 | -0.0259 | +0.300 / +0.500 | +0.253 / +0.471 | -0.047 | 0.014 |
| ss_cold | +0.0487 | -0.0062 | +0.200 / +0.400 | +0.231 / +0.420 | +0.031 | 0.024 |
| ff_hot | -0.0509 | -0.0698 | +0.200 / +0.500 | +0.280 / +0.528 | +0.080 | 0.007 |
| seed 1 | -1.1510 | -1.0637 | +0.900 / +1.700 | +0.844 / +1.621 | -0.079 | 0.014 |
| seed 2 | -0.1520 | -0.1818 | +0.100 / +0.400 | +0.205 / +0.402 | +0.105 | 0.014 |
| seed 3 | -0.5500 | -0.5087 | -0.100 / -0.200 | -0.127 / -0.213 | -0.027 | 0.015 |
| seed 4 | -0.5500 | -0.4866 | +0.500 / +0.900 | +0.423 / +0.835 | -0.077 | 0.014 |
| seed 5 | -0.1470 | -0.1568 | +0.400 / +1.199 | +0.392 / +1.200 | -0.008 | 0.008 |
| seed 6 | -0.3500 | -0.3365 | +0.500 / +1.400 | +0.518 / +1.366 | -0.034 | 0.015 |
| seed 7 | +0.2470 | +0.2204 | -0.000 / -0.100 | -0.011 / -0.129 | -0.029 | 0.012 |
| seed 8 | +0.4490 | +0.4644 | +0.400 / +1.000 | +0.383 / +0.929 | -0.071 | 0.013 |
| seed 9 | +0.0510 | +0.0344 | -0.100 / -0.400 | -0.043 / -0.379 | +0.057 | 0.019 |
| seed 10 | +1.7420 | +1.6209 | +0.701 / +1.302 | +0.653 / +1.243 | -0.059 | 0.010 |

The transistors' trips of seeds 1 to 10 equal, to every printed digit, the `trip` bench's
`trip_mv` for the same seeds in the same CI run, so the model bench's trip deck drew each
seed as the trip bench did. Within each run, the auto-zero operating points of all six runs
agreed within 0.025 uV (the last column; the bench fails above 10 uV). The trip-sigma
breakdown and the noise table from these runs are in `doc/datasheet.md`.

Two earlier versions of the model missed by more, both recorded in `doc/failures.md`:
without the gates' hold drift and the outputs' coupling onto the gates the errors reached
-0.23 and +0.21 mV, the model's shifts falling about a fifth short of the transistors'.

## Conversion sweep (`make conv`)

`model/conv.py` on the summary above, 1000 columns, seed 1, eight inputs a LSB, with the 34
whole-column run folders of the same CI run (copied to `build/ci_run/column`; tt, ss_cold
and ff_hot, extracted core) as the transistor points of `doc/transfer.png`:

    make conv MODEL_SUMMARY=build/model_ci/summary.json COLUMN_RUNS=build/ci_run/column

It took 2 s. The figures are in `doc/datasheet.md`: noise-free INL and DNL within the
sweep's 1/8 LSB resolution, no missing code without noise and one code skipped by noise in
each of 3 columns, column FPN 0.34, 0.42 and 0.60 mV at pix 1.7, 1.2 and 0.7 V.

## Planted faults

Each fault was tried on a clone of the project with its patch applied, before CI ran it:

- `s1_dummy_phase` (the S1 dummy driven by the switch's own phase, `spice/column.spice`):
  `signoff sim signoff/kokcolumncds.toml trip --corner tt` found no trip inside the
  bench's +-3 mV window ("q never went high"), so `fpn_shift_tt` had no value. signoff's
  faults check counts only a row that is measured and missed, and the CI run of `ba98565`
  failed that check on it. The fault now names `powerup_conversion`: on the same copy
  `signoff sim signoff/kokcolumncds.toml powerup --corner tt` latched code 1023 (overrange)
  for an ideal 17, a miss of 1006 LSB.
  The model bench on the same copy (`signoff sim ... model --corner tt`) printed the model's
  figures and then failed on the transistors' missing trip, as it must: its S1 injection
  term rose from -0.38 mV (tt without the fault) to +14.59 mV and its trip to +14.5 mV,
  and its shifts at 50 and 100 mV moved from +0.15 and +0.27 mV to +0.59 and +1.24 mV,
  past the 0.5 mV of `fpn_shift_tt`.
- `code_at_test` (the code taken from the counter at the test instead of the strobe,
  `rtl/seq.sv`): `seq_bench` printed `failures = 96800` (2,520 in the 32-step window and
  94,280 in the 1024-step one).


In the CI run of `4a27579` (extracted core), signoff's faults check applied each patch to a
copy and ran the row it names; each missed its row at every corner that the row runs:

| fault | row | figures in the fault run | limit |
|---|---|---|---|
| `bias_diode_length` (the bias block's reference diode at L = 4 um) | `preamp_gain` | 28.9 to 34.2 dB, 2 of 3 corners below | >= 34 dB |
| `s1_dummy_phase` | `powerup_conversion` | 10 to 1006 LSB | +-1 LSB |
| `code_at_test` | `sequencer_bench` | 96800 failures | 0 |
| `array_reset_half_swapped` (a reset half of the array swapped with the A+ half beside it, `layout/core.tcl`) | `conversion_gain` | -0.28 to -0.22 % | +-0.1 % |

The array fault keeps LVS matched: each half stays wired to its own gate and plate. The reset
plate then sits beside a signal half and diagonal to a ramp half, and A+ loses the signal
half that cancelled its ramp coupling, so the trip moves with the signal; the coupling report
on that extraction predicts -3.1 mV at pix 0.7 V against `decide`'s -2.5 mV
(`doc/failures.md`). The core's own configuration holds the fifth fault, `layout_pair_gate_line`
(pair A's gate fingers wired to pair B's gate line), which fails LVS.
