# Runs outside CI

These records are too long for CI, so they are run by hand with the make targets below and
kept here. Every figure comes from the schematic (`--schematic`) of commit `0b88bb5`, whose
circuit is unchanged at `3adc425`, unless a section names another commit. The schematic is
the xschem netlists with junction areas and the gain resistor's sidewall estimate. The
core's and the phase lines' estimated wire loads left the SPICE levels when the core was
drawn, so these runs have none. No extracted netlist was simulated here. Each record ran in
a clean export of its commit (`git archive`), with `runs/crossings.toml` and the Makefile
section added.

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
