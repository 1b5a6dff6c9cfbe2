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
NOR gates as schematics with junction areas), the schematic, or the Python model. The CI
figures come from the `.ci/run` that the README's results name (commit `4a27579`). Noise figures are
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

The latch's inputs are reset to vcm2 (about 0.9 V) in phi_az through g5v0d10v5 NMOS switches,
driven from a level shifter of their own at AVDD swing. The core's auto-zero switches take
phi_az through two NOR gates with a 3 x 3 um MIM delay, so the latch inputs are released 0.24
to 1.04 ns before the gates (schematic).

## Electrical characteristics

Binding rows of the specification, from the CI run. Min, typ and max are the three corners
(typ is tt); a row at one corner gives one figure.

| figure | limit | ss_cold | tt | ff_hot | netlist | bench |
|---|---|---|---|---|---|---|
| wrong decisions at 1 mV overdrive, 100 ns strobe (pix 0.7, 1.2, 1.7 V) | 0 | 0 | 0 | 0 | extracted | `decide` |
| latch decision after the strobe at 1 mV (ns) | 8 | 2.0 | 2.8 | 5.5 to 5.6 | extracted | `decide` |
| static trip less the ideal, ramp-referred, pix 0.7 / 1.2 / 1.7 V (mV, own row) | +-0.25 | +0.024 / -0.025 / -0.025 | -0.025 / -0.025 / -0.075 | -0.026 / -0.075 / -0.075 | extracted | `decide` |
| conversion gain less one, static trips at pix 0.7 and 1.7 V (%, own row) | +-0.1 | +0.005 | +0.000 | +0.010 | extracted | `convgain` |
| trip shift for 50 mV pixel offset, +50 / -50 mV (mV) | +-0.5 | | +0.30 / -0.20 | | extracted | `trip` |
| trip shift for 50 mV, mean +- 3 sigma, 30 seeds (mV) | +-2 | | -1.37 to +1.28 | | extracted | `trip` |
| trip sigma after auto-zero, pix 0.7 V, 30 seeds (mV) | 1 | | 0.56 | | extracted | `trip` |
| preamp DC gain with the latch load (dB) | >= 34 | 40.0 | 37.3 | 35.0 | extracted | `gain` |
| output time constant (ns) | budget 50 | 47.1 | 42.5 | 37.2 | extracted | `gain` |
| input-referred noise 1 Hz to 1 GHz at 85 C, a .noise estimate (uV) | 800 | 188 | 207 | 228 | extracted | `noise` |
| power, whole column over one conversion (uW) | 150 | | 124.9 | | extracted | `power` |
| code error, ten levels x two offsets (LSB) | +-1 | | 0 | | extracted | `column` |
| code error, three levels x two offsets (LSB) | +-1 | 0 | 0 | 0 | extracted | `column` |
| latch inputs over the preamp's saturated swing (V) | 0.2 to DVDD - 0.2 | 0.60 to 1.23 | 0.55 to 1.17 | 0.47 to 1.10 | extracted | `column` |
| output common mode less vocm, amplification phase, 30 seeds (mV, own row) | +-150 | -73 to +94 | | | extracted | `outcm` |
| latch inputs started 100 mV apart, difference 1 ns before phi_az falls (mV, own row) | +-0.1 | -1.4e-9 | -4.3e-9 | -1.3e-8 | schematic | `latch_reset` |
| CMFB phase margin (deg) | >= 45 | 61.1 | 62.3 | 64.1 | schematic, extracted loads | `loops` |
| auto-zero loop phase margin (deg) | >= 45 | 90.7 | 87.9 | 87.4 | schematic, extracted loads | `loops` |
| start-up from a 1 us supply ramp (us) | 5 | 2.56 | 2.48 | 2.38 | extracted | `startup` |
| power-up, 4 us reset, one conversion at pix 0.7 V (LSB, own row) | +-1 | 0 | 0 | 0 | extracted | `powerup` |
| model's trip shift less the transistors' (mV) | +-0.3 | +0.03 | -0.05 | +0.08 | model, extracted | `model` |
| the same, 10 mismatch samples (mV) | +-0.3 | | -0.08 to +0.10 | | model, extracted | `model` |

Stretch rows, printed and gating nothing:

| figure | limit | ss_cold | tt | ff_hot | netlist | bench |
|---|---|---|---|---|---|---|
| trip shift for 100 mV pixel offset (mV) | +-1 | | +0.50 | | extracted | `trip` |
| input-referred noise at 27 C, a .noise estimate (uV) | 500 | 166 | 184 | 200 | extracted | `noise` |

The power figure includes the five level shifters and the 5 uA reference current. The
`loops` bench breaks its loops inside the core, so it wires the core's three cells from their
schematics, with every net loaded by its extracted capacitance. The `trip` bench steps the
ramp 0.1 mV at a time over +-5 mV, so its trips and shifts are quantised to 0.1 mV; `decide`
and `convgain` step 0.05 mV over +-3 mV. At ff_hot the static trips read 0.10 to 0.15 mV
higher at CI's reltol of 1e-4 than at 1e-5 (solver error, `doc/failures.md`).

## Trip-point error and noise, by term

The model (`model/trip.py`, `make model`) gives the trip point from block simulations of the
trip deck's own circuit at the same corner and sample: the four gates' moves in each phase
(auto-zero release, phi1, the reset sample, S1's injection, the signal, the ramp), each
weighted by its pair's transconductance from DC sweeps, the preamp's static transfer at the
trip level, the latch's threshold from a forced-gate run with its own strobes, and the
output's lag from the AC time constant. Its agreement with the transistors:

![model against transistors](model_agreement.png)

The same runs give the terms of the trip at pix 0.7 V without offset (a 1 V signal), over
the 10 mismatch samples at tt: CI's own `model` runs on the extracted core, summarised by
`model/summary.py` on that run's folders (the same runs as `make model`). Each term is
ramp-referred:

| term | what it holds | mean (mV) | sigma (mV) |
|---|---|---|---|
| capacitor ratio | (Csig/Cramp - 1) x 1 V, Csig/Cramp from AC on inam | -0.10 | 0.50 |
| injection mismatch | the four gates' steps when auto-zero opens, and S1's onto the held plate | -0.15 | 0.25 |
| latch offset over gain | the latch's threshold from a forced-gate run, over the preamp's gain | -0.01 | 0.21 |
| pair and tail | the pairs' large-signal remainder and the auto-zero residue | 0.00 | 0.00 |
| coupling and offset | phase lines, the signal plate's phi1 charge, the outputs onto the gates, the reset sample | +0.14 | 0.03 |
| hold drift and lag | the floating gates' drift to the strobe, the output's lag behind the staircase | +0.07 | 0.01 |
| root sum of the sigmas | | | 0.60 |

The model's own trip has a sigma of 0.72 mV over these 10 samples, against 0.77 mV for the
transistors of the same samples and 0.56 mV for CI's 30 (`trip_sigma`): the capacitor ratio
dominates, and auto-zero leaves nothing of the pairs' and tails' mismatch at this level.
With pixel offset two more things appear. The offset term, the reset sample's weight through
pair B against the signal's through pair A, is +1.41 mV of the 100 mV shift without mismatch,
which the couplings take back to +0.50 mV, and it ranges from +0.50 to +2.73 mV over the 10
samples: the two pairs' transconductances and the reset-to-signal ratio do not match, and the
50 mV shift's spread under mismatch (-1.37 to +1.28 mV at mean +- 3 sigma in CI) is mostly
this. The pairs' large-signal transfer gives +0.83, +0.67 and -0.47 mV of the 100 mV shift in
samples 5, 6 and 9, which a model with the transconductances at balance would miss (D7 of the
review). The hold drift is mostly ngspice's gmin across the gates' junctions, a simulator
effect that the trip bench sees too (E5 of the review).

Noise, ramp-referred, in uV rms: the amplifier's thermal and flicker noise from the model's
.noise run (an estimate, the same definition as the `noise` row) and the kT/C that auto-zero
and S1 freeze on the gates and the held plate, which .noise cannot see. Each plate's
capacitance is the sum of its two drawn halves.

| corner | temp | .noise estimate | frozen, auto-zero | frozen, S1 | total |
|---|---|---|---|---|---|
| tt | 27 C | 186 | 307 | 137 | 384 |
| tt | 85 C | 209 | 336 | 149 | 423 |
| ss_cold | 27 C | 168 | 286 | 129 | 356 |
| ss_cold | 85 C | 191 | 313 | 141 | 393 |
| ff_hot | 27 C | 203 | 332 | 145 | 415 |
| ff_hot | 85 C | 230 | 362 | 159 | 458 |

The frozen kT/C (about 0.34 mV at 27 C) is the larger part, so a 1 mV overdrive is about
2.6 sigma of the total noise at 27 C.

## Conversion sweep

`make conv` runs 10-bit conversions on the model: 1000 columns drawn from the terms above
(fixed seed 1, on the summary of CI's model runs), every input from -6 to +1030 mV of
reset-to-signal difference in steps of 1/8 LSB, each conversion with its own noise draw
(384 uV rms, thermal and frozen). The gates' hold drift is left out: in the simulator it is
mostly gmin, and the full 1024-step record on the schematic at gmin 1e-15 tripped within
0.10 mV of the 32-step window (`doc/column_runs.md`).

| figure | noise-free | with noise, one conversion a step |
|---|---|---|
| INL, endpoint line, every column (LSB) | -0.12 to +0.12 | -0.99 to +0.89 |
| DNL, every column (LSB) | -0.12 to +0.12 | -1.0 to +1.25 |
| INL and DNL of the mean column (LSB) | within +-0.004 | within +-0.03 |
| missing codes | none | 1 code in each of 3 of 1000 columns |
| column FPN at pix 1.7 / 1.2 / 0.7 V (mV) | 0.34 / 0.42 / 0.60 | 0.45 at code 501 |
| conversion gain, mean and sigma | 0.99988, 0.050 % | |

The model is linear in the signal, so its noise-free INL and DNL are zero to the sweep's
1/8 LSB resolution. With noise, a code can be skipped by chance in a sweep with eight
conversions a code, which is what the missing codes are: none is missing without noise. The
column FPN grows toward the dark end of the range (pix 0.7 V) because the capacitor ratio's
error scales with the signal. Every column reads about 0.1 to 0.2 LSB high on average (the
0.22 mV lag of the 1 mV staircase and the offsets' mean).

![transfer](transfer.png)

![INL and DNL](inl_dnl.png)

## Mismatch record

![trip histogram](trip_histogram.png)

Records outside CI on the extracted core of commit `4a27579` (`make mc`, `make mc_corners`,
`doc/runs.md`), the `trip` bench at pix 0.7 V, in mV:

| record | trip sigma (limit 1) | trip, mean +- 3 sigma | 50 mV shift, mean +- 3 sigma (limit +-2) |
|---|---|---|---|
| tt, 200 seeds | 0.594 | -1.79 to +1.77 | -1.27 to +1.32 |
| ss_cold, 30 seeds | 0.545 | -1.63 to +1.64 | -1.66 to +1.45 |
| ff_hot, 30 seeds | 0.627 | -1.94 to +1.82 | -1.35 to +1.12 |
| tt, CI's 30 seeds | 0.556 | -1.66 to +1.67 | -1.37 to +1.28 |

No sample lies beyond 4 sigma, and at tt none beyond 3. The trip's spread is mostly the
signal-to-ramp capacitor ratio as the kit draws the MIM halves (0.48 mV of the 0.59 mV over
200 seeds); the 50 mV shift's spread is the unequal weights of the reset sample through pair
B and the signal through pair A.

## Drawn core

![core layout](core_layout.png)

The core (preamp, CMFB, sampler) is 45.8 um wide and 234.1 um high, drawn by
`layout/core.tcl` with the kit's own device generators in Magic. It is DRC clean in the
kit's KLayout deck and Magic's rules, and LVS matches (80 devices, 23 ports; `signoff run
signoff/core.toml`). The bias, latch, level shifters and the NOR gates are not drawn. The
capacitor array is common centroid: sixteen 10 x 10 um MIM halves of about 206 fF in two
columns of eight, each 400 fF unit two halves, every gate's and every plate's halves
point-symmetric about the array's centre (`make layout` prints each centroid's offset,
0.000 um for all), the reset halves beside halves on vref only, and capm dummies on all four
sides. Top to bottom, left then right: B+ / ref, B+ / rst, A+ / A+, ramp / sig, sig / ramp,
A+ / A+, rst / B+, ref / B+. The two input pairs and their tails are interdigitated with
dummies. The pixel line enters the reset-plate switch away from the pairs' gate straps, and
a short shielded pix stub onto inbp (0.160 fF) cancels the switch's own 0.087 fF from pix
onto the held plate; the coupling report of the CI run's extraction sums the systematic trip
at +0.077 mV at signals of 0 V and 1 V.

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
- **Digital correction.** The extracted column's systematic trip is within 0.075 mV of the
  ideal at every level and corner, so no correction is needed for it. What remains is the
  column FPN in the model: 0.34 mV sigma at pix 1.7 V, the offsets alone, to 0.60 mV at
  pix 0.7 V, where the capacitor ratio's gain error (0.05 % sigma) adds to them. A
  per-column offset correction downstream removes the offset part; a per-column gain term
  removes the rest.
