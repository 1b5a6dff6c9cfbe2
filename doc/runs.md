# Runs outside CI

These records are too long for CI, so they are run by hand with the make targets below and
kept here. Every figure comes from the schematic (`--schematic`) of commit `0b88bb5`, whose
circuit is unchanged at `3adc425`, unless a section names another commit. The schematic is
the xschem netlists with junction areas and the gain resistor's sidewall estimate. The
core's and the phase lines' estimated wire loads left the SPICE levels when the core was
drawn, so these runs have none. Each record ran in a clean export of its commit
(`git archive`), with `runs/crossings.toml` and the Makefile section added. The sections on
the model, the conversion sweep and the planted faults are the exception: they ran on the
extracted core, in the work tree of commit `ceaf436` with the files of that
commit, and say so.

## Mismatch (`make mc`)

The `trip` bench at tt (3.3 V, 1.8 V, 27 C), pix 0.7 V, three conversions at 0, 50 and
100 mV of pixel offset, with 200 fixed seeds (1 to 200), on the schematic of commit
`0b88bb5` (gain resistor segments of 155 um), in a clean export of that commit with
`benches/mismatch.py` added:

    signoff sim signoff/kokcolumncds.toml trip --corner tt --schematic --samples 200 -j 4 --out build/mc_lead/run
    python3 benches/mismatch.py --samples 200 build/mc_lead/run/spec/trip build/mc/trip.csv doc/trip_histogram.png

`make mc` runs the same two commands on 3 cores into `build/mc`. This run started at 04:20
UTC and took 2 h 18 min on 4 cores, which two CI runs shared for an hour of it.

`benches/mismatch.py` reads each sample's seed from the deck that signoff wrote and its
`trip_mv` and `shift50_mv` from the post script's output, writes them by seed to
`build/mc/trip.csv`, draws `doc/trip_histogram.png` and prints the mean, sigma, mean +- 3
sigma and worst seed of each figure. A sample without both figures fails the whole record.
The worst `trip_mv` is the one farthest from the mean, which the sigma row bounds; the worst
`shift50_mv` is the one farthest from zero, which the +-2 mV row bounds.

| figure | mean | sigma | mean - 3 sigma | mean + 3 sigma | worst seed | limit | verdict |
|---|---|---|---|---|---|---|---|
| `trip_mv` | +0.007 mV | 0.578 mV | -1.73 mV | +1.74 mV | 12 (-2.32 mV) | sigma <= 1 mV | met |
| `shift50_mv` | +0.148 mV | 0.270 mV | -0.66 mV | +0.96 mV | 88 (+0.95 mV) | -2 to 2 mV | met |

signoff judged the same rows over the 200 samples: `trip_sigma` 0.578 mV and `fpn_shift_mc`
-0.66 to +0.96 mV, both met. All 200 trips fell inside the trip bench's +-3 mV window. CI's
30 seeds on the extracted core gave a sigma of 0.79 mV and -0.72 to +0.92 mV, so the
extraction adds to the spread; the 200-seed record was not run on the extracted core.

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

The `model` bench at the three corners and over seeds 1 to 10 at tt, on the extracted core,
in the work tree of commit `ceaf436` (latch run centred, the DC sweep
widened to +-23 mV of ramp), then the summary:

    signoff sim signoff/kokcolumncds.toml model --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/model/corners
    signoff sim signoff/kokcolumncds.toml model --corner tt --samples 10 -j 5 --out build/model/mc
    python3 model/summary.py build/model build/model/summary.json doc/model_agreement.png

`make model` runs the same three commands on 4 cores. Each run took 5.3 to 6.1 minutes on
one core, about 4 of them for the trip and sampling transients; the two commands together
took 18 minutes on 8 cores.

Each run holds the trip deck itself (its transistors' trip, as the `trip` bench measures it),
then the sampling run, the DC transfers, the forced-gate latch run and the noise runs at
27 C and 85 C, all on the trip deck's instances in its order. Trip and shifts in mV,
ramp-referred; transistors against model; the error is the row's figure:

| run | trip, transistors | trip, model | shift 50 / 100, transistors | shift 50 / 100, model | error | fingerprint (uV) |
|---|---|---|---|---|---|---|
| tt | +0.1247 | +0.1688 | +0.149 / +0.299 | +0.145 / +0.267 | -0.032 | 0.008 |
| ss_cold | +0.1239 | +0.1126 | +0.150 / +0.250 | +0.126 / +0.226 | -0.024 | 0.025 |
| ff_hot | +0.0757 | +0.0091 | +0.150 / +0.300 | +0.161 / +0.296 | +0.011 | 0.001 |
| seed 1 | +0.0237 | +0.0097 | -0.200 / -0.250 | -0.221 / -0.281 | -0.031 | 0.007 |
| seed 2 | +0.6256 | +0.6025 | -0.100 / -0.151 | -0.088 / -0.141 | +0.012 | 0.008 |
| seed 3 | -0.3272 | -0.3370 | -0.150 / -0.449 | -0.117 / -0.429 | +0.033 | 0.007 |
| seed 4 | +0.2747 | +0.3115 | +0.199 / +0.349 | +0.184 / +0.343 | -0.015 | 0.007 |
| seed 5 | +0.2247 | +0.2362 | +0.600 / +1.299 | +0.528 / +1.216 | -0.083 | 0.008 |
| seed 6 | -0.1753 | -0.1408 | +0.200 / +0.449 | +0.101 / +0.369 | -0.099 | 0.009 |
| seed 7 | -0.3273 | -0.3328 | +0.100 / -0.149 | +0.117 / -0.131 | +0.018 | 0.006 |
| seed 8 | +0.2238 | +0.2270 | +0.500 / +0.700 | +0.429 / +0.645 | -0.071 | 0.006 |
| seed 9 | +0.5737 | +0.5359 | -0.500 / -1.250 | -0.440 / -1.215 | +0.060 | 0.007 |
| seed 10 | -0.4263 | -0.4221 | +0.350 / +0.800 | +0.270 / +0.713 | -0.087 | 0.006 |

The transistors' trips of seeds 1 to 10 equal, to the printed digits, the `trip` bench's
`trip_mv` for the same seeds in the CI run of commit `f3e416d` (+0.0236983, +0.625594,
-0.327216, +0.27468, +0.224673, -0.175282, -0.327259, +0.223786, +0.573727, -0.42625 mV),
so the model bench's trip deck drew each seed as the trip bench did. Within each run, the
auto-zero operating points of all six runs agreed within 0.025 uV (the last column; the
bench fails above 10 uV); in seed 1 the outputs there sit 0.16 mV apart, so the check sees the sample's
mismatch.

Two earlier versions of the model missed by more, both recorded in `doc/failures.md`:
without the gates' hold drift and the outputs' coupling onto the gates the errors over the
same seeds reached -0.23 and +0.21 mV, the model's shifts falling about a fifth short of
the transistors'. The trip-sigma breakdown and the noise table from this run are in
`doc/datasheet.md`.

## Conversion sweep (`make conv`)

`model/conv.py` on the summary above, 1000 columns, seed 1, eight inputs a LSB, with the 22
whole-column runs of `build/plots/column` (tt, extracted core, commit `72ac175`'s circuit,
which `ceaf436` keeps) as the transistor points of `doc/transfer.png`:

    make conv COLUMN_RUNS=build/plots/column/spec/column

It took about a minute. The figures are in `doc/datasheet.md`: noise-free INL and DNL
within the sweep's 1/8 LSB resolution, no missing code without noise and one code skipped
by noise in one column, column FPN 0.31, 0.41 and 0.62 mV at pix 1.7, 1.2 and 0.7 V.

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

