# kokcolumncds datasheet

kokcolumncds is the comparator of one pixel column in a 10-bit single-slope ADC for a SKY130
CMOS image sensor. A shared ramp steps 1 mV every 100 ns, the comparator strobes once per
step, and the column's sequencer keeps the count of the first strobe that saw the ramp above
the pixel's reset-to-signal difference. Correlated double sampling happens inside the
preamplifier: pair A weighs the ramp against the signal sample and pair B weighs vref
against the reset sample, so the pixel's own offset cancels before the latch. An auto-zero
phase before every conversion stores the preamplifier's offset on its gates, and the latch
is AC-coupled, so no trim is needed.

Every figure below says where it comes from: the extracted core (the drawn preamp, CMFB and
sampler, extracted with capacitance by `signoff`, with the bias, latch, level shifters and
NOR gate as schematics with junction areas), the schematic, or the Python model. The CI
figures come from the `.ci/run` that the README's results name. Noise figures are
.noise estimates: ngspice has no periodic noise analysis, and its devices are silent in a
transient.

## Ports and supplies

| port | domain | function |
|---|---|---|
| avdd | 3.0 to 3.6 V | preamplifier, CMFB, switches, bias, level shifters |
| dvdd | 1.62 to 1.98 V | latch and logic |
| vss | 0 V | one ground; both grounds tap the substrate |
| iref | AVDD | 5 uA reference current sunk from avdd by the bias block |
| pix | AVDD | column line from the pixel's source follower, 0.7 to 1.75 V |
| ramp | AVDD | shared ramp, parked at R0 through auto-zero and sampling |
| vref | AVDD | reference level, the pixel's nominal reset level (1.7 V) |
| phi_az, phi1, s1, s2, phi2, en | DVDD | phases from the sequencer, in whole 10 ns cycles |
| q | DVDD | decision, high once the ramp has passed the trip |

The temperature range is -40 to 85 C. The three corners of every table are tt (3.3 V,
1.8 V, 27 C), ss_cold (3.0 V, 1.62 V, -40 C, passives high) and ff_hot (3.6 V, 1.98 V,
85 C, passives low).

## Phase timing

![one conversion of the sequencer](timing.png)

The diagram is the RTL of `rtl/seq.sv` in Icarus for one 32-step conversion with the trip at
step 20 (`make timing`, `doc/plots/timing.py`). A real line uses the 1024-step window; only
phi2's and S2's length change.

| phase | cycles | column does |
|---|---|---|
| phi_az | 0 to 40 | each gate tied to its own output; latch inputs to vcm2; SR cleared |
| phi1 | 0 to 41 | signal and reset plates at vref |
| output short | 41 to 73 | preamp outputs shorted (NOR of phi1 and s2, made in the column) |
| s1 | 42 to 72 | reset plate follows the pixel's reset level, then is held |
| s2 | 73 to the end of phi2 | signal plate follows the pixel |
| phi2 | 100 to 100 + 10 x steps | comparison window, one ramp step per 10 cycles |
| en | cycles 8 and 9 of each step | latch strobe, phi2 only |

The sequencer registers the ramp counter at each rising edge of en, tests the synchronised q
as a level four cycles later, and commits the first count that saw q high with its done
flag. A window without a decision gives code 1023 and the overrange flag. In reset the
sequencer holds phi_az and phi1 high, so a column in reset sits in auto-zero.

## Electrical characteristics

Binding rows of the specification, from the CI run. Min, typ and max are the three corners
(typ is tt); a row at one corner gives one figure.

| figure | limit | ss_cold | tt | ff_hot | netlist | bench |
|---|---|---|---|---|---|---|
| wrong decisions at 1 mV overdrive, 100 ns strobe (pix 0.7, 1.2, 1.7 V) | 0 | 0 | 0 | 0 | extracted | `decide` |
| latch decision after the strobe at 1 mV (ns) | 8 | 2.1 to 2.4 | 2.8 to 3.0 | 5.2 to 5.5 | extracted | `decide` |
| static trip, ramp-referred, pix 0.7 / 1.2 / 1.7 V (mV) | | +0.12 / +0.37 / +0.62 | +0.12 / +0.42 / +0.72 | +0.08 / +0.37 / +0.67 | extracted | `decide` |
| trip shift for 50 mV pixel offset (mV) | +-0.5 | | +0.15 | | extracted | `trip` |
| trip shift for 50 mV, mean +- 3 sigma, 30 seeds (mV) | +-2 | | -0.72 to +0.92 | | extracted | `trip` |
| trip sigma after auto-zero, pix 0.7 V, 30 seeds (mV) | 1 | | 0.79 | | extracted | `trip` |
| preamp DC gain with the latch load (dB) | >= 34 | 40.1 | 37.6 | 35.3 | extracted | `gain` |
| output time constant (ns) | budget 50 | 48.7 | 44.9 | 39.4 | extracted | `gain` |
| input-referred noise 1 Hz to 1 GHz at 85 C, a .noise estimate (uV) | 800 | 191 | 204 | 223 | extracted | `noise` |
| power, whole column over one conversion (uW) | 150 | | 122.0 | | extracted | `power` |
| code error, ten levels x two offsets (LSB) | +-1 | | 0 to +1 | | extracted | `column` |
| code error, three levels x two offsets (LSB) | +-1 | 0 to +1 | 0 to +1 | 0 to +1 | extracted | `column` |
| CMFB phase margin (deg) | >= 45 | 90.1 | 72.7 | 70.9 | schematic | `loops` |
| auto-zero loop phase margin (deg) | >= 45 | 92.9 | 89.1 | 88.2 | schematic | `loops` |
| start-up from a 1 us supply ramp (us) | 5 | 3.0 | 1.4 | 1.6 | extracted | `startup` |
| power-up, 4 us reset, one conversion at pix 0.7 V (LSB) | +-1 | 0 | 0 | 0 | extracted | `powerup` |
| model's trip shift less the transistors' (mV) | +-0.3 | -0.02 | -0.03 | +0.01 | model, extracted | `model` |
| the same, 10 mismatch samples (mV) | +-0.3 | | -0.10 to +0.06 | | model, extracted | `model` |

Stretch rows, printed and gating nothing:

| figure | limit | ss_cold | tt | ff_hot | netlist | bench |
|---|---|---|---|---|---|---|
| trip shift for 100 mV pixel offset (mV) | +-1 | | +0.30 | | extracted | `trip` |
| input-referred noise at 27 C, a .noise estimate (uV) | 500 | 167 | 179 | 194 | extracted | `noise` |

The power figure includes the five level shifters and the 5 uA reference current. The
`loops` bench breaks its loops inside the core, so it wires the core's three cells from their
schematics with estimated wire loads. The conversion gain Csig/Cramp from the `column` runs
is 1.000 to 1.005.

## Trip-point error and noise, by term

The model (`model/trip.py`, `make model`) gives the trip point from block simulations of the
trip deck's own circuit at the same corner and sample: the four gates' moves in each phase
(auto-zero release, phi1, the reset sample, S1's injection, the signal, the ramp), each
weighted by its pair's transconductance from DC sweeps, the preamp's static transfer at the
trip level, the latch's threshold from a forced-gate run with its own strobes, and the
output's lag from the AC time constant. Its agreement with the transistors:

![model against transistors](model_agreement.png)

The same runs give the terms of the trip at pix 0.7 V without offset (a 1 V signal), over
the 10 mismatch samples at tt (`make model`, extracted core). Each term is ramp-referred:

| term | what it holds | mean (mV) | sigma (mV) |
|---|---|---|---|
| capacitor ratio | (Csig/Cramp - 1) x 1 V, Csig/Cramp from AC on inam | +0.05 | 0.55 |
| injection mismatch | the four gates' steps when auto-zero opens, and S1's onto the held plate | +0.20 | 0.22 |
| latch offset over gain | the latch's threshold from a forced-gate run, over the preamp's gain | +0.08 | 0.21 |
| pair and tail | the pairs' large-signal remainder and the auto-zero residue | 0.00 | 0.00 |
| coupling and offset | phase lines, the signal plate's phi1 charge, the outputs onto the gates, the reset sample | -0.36 | 0.04 |
| hold drift and lag | the floating gates' drift to the strobe, the output's lag behind the staircase | +0.09 | 0.01 |
| root sum of the sigmas | | | 0.63 |

The model's own trip has a sigma of 0.37 mV over these 10 samples, against 0.38 mV for the
transistors of the same samples and 0.79 mV for CI's 30 (`trip_sigma`): the capacitor
ratio dominates, and auto-zero leaves nothing of the pairs' and tails' mismatch at this
level. The pairs' large-signal transfer appears only with pixel offset: it gives +0.31,
+0.38 and -0.54 mV of the shift at 100 mV in samples 5, 6 and 9, which a model with the
transconductances at balance would miss (D7 of the review). The hold drift
is mostly ngspice's gmin across the gates' junctions, a simulator effect that the trip
bench sees too (E5 of the review).

Noise, ramp-referred, in uV rms: the amplifier's thermal and flicker noise from the model's
.noise run (an estimate, the same definition as the `noise` row) and the kT/C that auto-zero
and S1 freeze on the gates and the held plate, which .noise cannot see.

| corner | temp | .noise estimate | frozen, auto-zero | frozen, S1 | total |
|---|---|---|---|---|---|
| tt | 27 C | 181 | 311 | 140 | 386 |
| tt | 85 C | 207 | 339 | 153 | 426 |
| ss_cold | 27 C | 169 | 290 | 132 | 361 |
| ss_cold | 85 C | 193 | 317 | 144 | 398 |
| ff_hot | 27 C | 197 | 334 | 149 | 416 |
| ff_hot | 85 C | 225 | 365 | 162 | 458 |

The frozen kT/C (about 0.34 mV at 27 C) is the larger part, so a 1 mV overdrive is about
2.6 sigma of the total noise at 27 C.

## Conversion sweep

`make conv` runs 10-bit conversions on the model: 1000 columns drawn from the terms above
(fixed seed 1), every input from -6 to +1030 mV of reset-to-signal difference in steps of
1/8 LSB, each conversion with its own noise draw (386 uV rms, thermal and frozen). The
gates' hold drift is left out: in the simulator it is mostly gmin, and the full 1024-step
record on the schematic at gmin 1e-15 tripped within 0.10 mV of the 32-step window
(`doc/column_runs.md`).

| figure | noise-free | with noise, one conversion a step |
|---|---|---|
| INL, endpoint line, every column (LSB) | -0.12 to +0.12 | -1.0 to +1.0 |
| DNL, every column (LSB) | -0.12 to +0.12 | -1.0 to +1.1 |
| INL and DNL of the mean column (LSB) | within +-0.004 | within +-0.03 |
| missing codes | none | 1 code in 1 of 1000 columns |
| column FPN at pix 1.7 / 1.2 / 0.7 V (mV) | 0.31 / 0.41 / 0.62 | 0.44 at code 501 |
| conversion gain, mean and sigma | 1.00002, 0.055 % | |

The model is linear in the signal, so its noise-free INL and DNL are zero to the sweep's
1/8 LSB resolution. With noise, a code can be skipped by chance in a sweep with eight
conversions a code, which is what the one missing code is: none is missing without
noise. The column FPN grows toward the dark end of the range (pix 0.7 V) because the
capacitor ratio's error scales with the signal. Every column reads about 0.2 LSB high on
average (the offsets' mean and the 0.25 mV lag of the 1 mV staircase).

![transfer](transfer.png)

![INL and DNL](inl_dnl.png)

## Mismatch record

![trip histogram](trip_histogram.png)

`make mc` ran the `trip` bench at tt on the schematic with 200 fixed seeds: trip sigma
0.58 mV, the 50 mV shift -0.66 to +0.96 mV at mean +- 3 sigma (`doc/runs.md`). CI's 30
seeds on the extracted core give 0.79 mV and -0.72 to +0.92 mV.

## Drawn core

![core layout](core_layout.png)

The core (preamp, CMFB, sampler) is 48.4 um wide and 196.3 um high, drawn by
`layout/core.tcl` with the kit's own device generators in Magic. It is DRC clean in the
kit's KLayout deck and Magic's rules, and LVS matches (67 devices, 23 ports). The bias,
latch, level shifters and the NOR gate are not drawn. The 2 x 4 MIM array (400 fF units) is
common centroid, with the reset unit only beside units on vref, and the two input pairs and
their tails are interdigitated with dummies.

## Sequencer

`rtl/seq.sv` goes through the kit's stock OpenROAD flow on sky130hd at 100 MHz with the
1024-step window (`make flow`, `flow/`). The CI run's `seq_flow` bench gave no routing DRC,
antenna or unrouted-net violation, a worst setup slack of +3.48 ns at the slow corner
(ss, 100 C, 1.60 V) and a worst hold slack of +0.16 ns at the fast corner (ff, -40 C,
1.95 V), with a 5 % derate and the clock uncertainty in both. The synthesised sequencer
has 243 cells before repair. Its Icarus bench (`make logic`, `seq_bench`) runs 16 cases in
each window, including a reset asserted in phi_az, in S1 and in phi2, and a test that no
output is unknown while reset is held.

## Integrating a row of columns

- **Ramp.** Each column loads the ramp bus with its ramp unit in series with the gate
  (about 230 fF). The benches drive each column through a kit poly resistor (res_high_po,
  1 x 3 um) as the ramp buffer's share. A row of N columns needs the buffer and the bus to
  settle each 1 mV step to well under 0.1 mV within the 80 ns before the strobe: with
  N = 2000 the bus carries about 460 pF, so the buffer's output resistance and the bus's
  own must stay below about 25 ohm together (seven time constants in 80 ns). A slower ramp
  adds the same lag to every column, which the model's lag term shows (tau times slope).
- **vref.** vref takes the switched plates' charge at the end of phi1 and of S1 and feeds
  six units per column. The benches drive it through a 1 x 3 um res_high_po with a 20 x 20 um
  MIM capacitor at the column. In a row, decouple vref at the columns and keep its
  source resistance low enough that the row's kick settles within a cycle.
- **iref.** Each column takes its own 5 uA from a current source with at least 100 MOhm of
  output resistance (the benches' value). With iref missing, the bias block leaves the tails
  and loads off and every node between 0 V and AVDD.
- **Power-up.** Hold the sequencer in reset for 4 us from the start of the supply ramp
  before the first conversion; the column auto-zeroes while held. The `powerup` row shows
  the code exact at every corner after a 1 us ramp of both supplies and iref.
- **Digital correction.** The extracted column trips 0.1 to 0.7 mV late (coupling of the
  phase lines and outputs onto the gates), the same in every column of a row; a
  column-offset correction downstream removes it and the column FPN.
