# kokcolumncds

kokcolumncds is the column comparator of a 10-bit single-slope ADC for a SKY130 CMOS image
sensor. It resolves a 1 mV ramp step at every 100 ns strobe, and it does correlated double
sampling inside its preamplifier: pair A weighs the ramp against the pixel's signal sample,
pair B weighs a reference against the reset sample, and the sum of their current
differences cancels the pixel's offset before the latch.

```
 pix ──┬── S2 ── sig plate ─┤Cu├──┐
       └── S1 ── rst plate ─┤Cu├─┐│
 ramp ──────── ramp plate ──┤Cu├─┼┴─ A- ┐                         ┌────────┐
 vref ───────── ref plate ──┤Cu├─┴── B- ├─ preamp ─ outp, outm ─┤Cc├─┤ latch ├─ q ─► seq.sv
 vref ─────────────────────┤2Cu├──── A+ │  2 NMOS pairs,          │  SR   │
 vref ─────────────────────┤2Cu├──── B+ ┘  cascodes, CMFB         └────────┘
                        auto-zero: each gate to its own drain
 phases from rtl/seq.sv ─► level shifters (DVDD to AVDD) ─► switches
```

The preamplifier and switches are g5v0d10v5 devices at AVDD 3.0 to 3.6 V; the latch and
logic are 1.8 V devices at DVDD 1.62 to 1.98 V. Every block is an xschem leaf cell in
`xschem/`, with the hand-written levels `spice/core.spice` (preamp, CMFB, sampler) and
`spice/column.spice` (core, latch, bias, level shifters) above them. The core is drawn
(`layout/core.tcl`) and every column bench simulates its extraction.

## Results

Every figure below comes from one run of `.ci/run` on a fresh clone of commit `ceaf436`
(later commits changed documents only), with an empty HOME, on 8 cores that nothing else
used.
The core (preamp, CMFB, sampler) is its drawn layout, extracted with capacitance by
`signoff`; the bias, latch, level shifters and the NOR gate stay schematics with junction
areas; every bench that loads the preamp outputs carries the gain resistor's sidewall as an
estimated load (`spice/sidewall.spice`). `loops` is the one exception: its breaks sit
inside the core, so it wires the core's three cells from their schematics, with estimated
wire loads. Corners: tt 3.3 V / 1.8 V / 27 C; ss_cold 3.0 V / 1.62 V / -40 C with passives
high; ff_hot 3.6 V / 1.98 V / 85 C with passives low. Mismatch rows use 30 fixed seeds at tt.

| row | limit | result | worst at | netlist | bench |
|---|---|---|---|---|---|
| 1 mV decisions within one 100 ns strobe | 0 wrong | 0 (9 runs, 120 strobes each) | every corner, pix 0.7, 1.2, 1.7 V | extracted | `decide` |
| trip shift for 50 mV pixel offset | +-0.5 mV | 0.15 mV | tt | extracted | `trip` |
| trip shift for 50 mV, mean +- 3 sigma | +-2 mV | -0.72 to +0.92 mV | tt, 30 seeds | extracted | `trip` |
| trip sigma after auto-zero, pix 0.7 V | 1 mV | 0.79 mV | tt, 30 seeds | extracted | `trip` |
| preamp DC gain, latch load | >= 34 dB | 35.3 to 40.1 dB | ff_hot | extracted | `gain` |
| core DC gain (the core's own configuration) | >= 34 dB | 35.3 to 40.1 dB | ff_hot | extracted | `gain` |
| input-referred noise 1 Hz to 1 GHz, 85 C (a .noise estimate) | 800 uV | 191 to 223 uV | ff_hot | extracted | `noise` |
| power, whole column over one conversion | 150 uW | 122.0 uW | tt | extracted | `power` |
| code error, ten levels x two offsets | +-1 LSB | 0 to +1 LSB (+1 in 13 of 20 runs) | tt | extracted | `column` |
| code error, three levels x two offsets | +-1 LSB | 0 to +1 LSB | every corner | extracted | `column` |
| CMFB phase margin | >= 45 deg | 70.9 to 90.1 deg | ff_hot | schematic | `loops` |
| auto-zero loop phase margin | >= 45 deg | 88.2 to 92.9 deg | ff_hot | schematic | `loops` |
| start-up from a 1 us supply ramp | 5 us | 1.4 to 3.0 us | ss_cold | extracted | `startup` |
| power-up, 4 us reset, then one conversion (own row) | +-1 LSB | 0 LSB | every corner | extracted | `powerup` |
| sequencer bench failures | 0 | 0 | Icarus | RTL | `seq_bench` |
| stretch: trip shift for 100 mV | +-1 mV | 0.30 mV | tt | extracted | `trip` |
| stretch: noise at 27 C | 500 uV | 167 to 194 uV | ff_hot | extracted | `noise` |
| model's trip shift less the transistors', 50 and 100 mV offset | +-0.3 mV | -0.03 to +0.01 mV | tt | model and extracted | `model` |
| the same, sample by sample | +-0.3 mV | -0.10 to +0.06 mV | tt, 10 seeds | model and extracted | `model` |
| sequencer routing DRC, antenna and open nets | 0 | 0 | | sky130hd, routed | `seq_flow` |
| sequencer setup slack, 100 MHz, 5 % derate | >= 0 ns | +3.48 ns | slow corner | sky130hd, routed | `seq_flow` |
| sequencer hold slack, 5 % derate | >= 0 ns | +0.16 ns | fast corner | sky130hd, routed | `seq_flow` |

Other figures of the same run: output time constant 44.9, 48.7 and 39.4 ns at tt, ss_cold
and ff_hot (`gain`, budget 50 ns); latch decision 2.1 to 5.5 ns after the strobe at 1 mV
overdrive (`decide`); conversion gain 1.000 to 1.005 (`column`); latch inputs between 0.46 V
and 1.30 V over the preamp's saturated swing (`column`, limits 0.2 V and DVDD - 0.2 V). The
power figure includes the five level shifters and the 5 uA reference current, which the
specification's budget leaves out. The core's own configuration (`signoff/core.toml`) signs
off: DRC clean in the kit's KLayout deck and Magic's full rules, LVS matched, `core_gain`
met at the three corners, and its planted layout fault caught.

On the extracted core the column trips 0.1 to 0.7 mV late, ramp-referred (`decide`'s
static trip at tt: +0.12, +0.42 and +0.72 mV at pix 0.7, 1.2 and 1.7 V), against
about 0 mV on the schematic. The 32-step window puts the ideal trip half a step above a
strobe, so 23 of the 38 column runs latch one code above the ideal. The residue comes from
the phase-line and output couplings onto the gates that the coupling report still misses
(`signoff/pending`); a column-offset correction downstream removes it, but it uses half of
the rows' +-1 LSB.

Records outside CI, each on the schematic with the run that made it: the range crossings
(every block and row met at slow-cold, fast-hot at low supplies, and passives against
transistors) and the 200-seed mismatch record (trip sigma 0.58 mV, 50 mV shift -0.66 to
+0.96 mV at mean +- 3 sigma, `doc/trip_histogram.png`) in `doc/runs.md`; the power-up margin, the
bright-then-dark conversion, the pixel beyond its range and the full 1024-step conversion
(0.10 mV from the 32-step window's trip at ff_hot, gmin 1e-15, reltol 1e-6) in
`doc/column_runs.md`. On the extracted core, outside CI: the model's agreement over the
corners and seeds with its trip-sigma breakdown and its noise with frozen kT/C (`make
model`), and the conversion sweep of 1000 model columns (`make conv`), in `doc/runs.md` and
`doc/datasheet.md`. The datasheet carries the characteristics per corner, the plots and the
notes on integrating a row of columns. Design failures and their fixes are in
`doc/failures.md`, the review of the plan in `doc/design_review.rst`.

`signoff/pending` lists what is open: four of the layout's coupling budgets and the output
wiring (13.9 fF against 10 fF), which the coupling report checks and no row of the
specification holds. The four planted faults are caught: the bias block's reference diode
drawn at L = 4 um fails `preamp_gain`; the reset-plate switch's dummy driven by the
switch's own phase moves the trip about 15 mV (the model's figure), past the 32-step
window, and fails `powerup_conversion` (code 1023 for 17 at tt); the code taken from the
counter at the test instead of the strobe fails `sequencer_bench`; pair A's gate fingers
wired to pair B's gate line fail LVS. Both configurations end in SIGNOFF PASS. `.ci/run` took 1912 s (31.9 minutes) on 8 cores in
that run, just over the 30-minute aim; the model bench's 13 runs of about 6 minutes each
added most of the time since the last record (1423 s on `f3e416d`).

## Use

Two commands set up and run everything on a fresh machine of this kind:

| command | what it does |
|---|---|
| `make typ` | the whole column at tt, 27 C, on the extracted core: ten pixel levels, with and without 50 mV of pixel offset, each a run of auto-zero, sampling and a 32-step ramp window through the sequencer in Icarus |
| `make test` | what `.ci/run` calls: the unit tests, `signoff run` on each configuration in `signoff/`, the coupling report of the drawn core, then the pending list |

The project needs `signoff`, the sign-off command installed on this machine. It is the
project's sign-off, and only its last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that every failure stands in `signoff/pending`. It also needs ngspice 45 with XSPICE
d_cosim, Icarus Verilog, xschem, Magic, KLayout, OpenROAD with Yosys and
OpenROAD-flow-scripts (`$FLOW_HOME`, default `/opt/orfs/flow`) and the sky130A kit in
`$PDK_ROOT`, all on this machine; `.ci/run` installs pytest, numpy and matplotlib from PyPI.

Other targets, each recorded where the table says:

| target | what it does | record |
|---|---|---|
| `make layout`, `make pex`, `make png` | draws the core, extracts it and prints its coupling report and gain, renders `doc/core_layout.png` | below |
| `make mc` | `trip` at tt with 200 fixed seeds on the schematic, histogram in `doc/trip_histogram.png` | `doc/runs.md` |
| `make corners` | every bench at the three corners without mismatch, the same figures as CI's | not run apart from CI |
| `make crossings` | block benches, `decide` and `column` at the crossings of the specification's ranges | `doc/runs.md` |
| `make backtoback`, `make outofrange`, `make column1024` | bright then dark conversion, pixel beyond its range, the full 1024-step conversion | `doc/column_runs.md` |
| `make model` | the model bench at the three corners and over 10 seeds, its agreement with the transistors, the trip-sigma breakdown and the noise with frozen kT/C, `doc/model_agreement.png` | `doc/runs.md`, `doc/datasheet.md` |
| `make conv` | 10-bit conversions of 1000 model columns over every level: INL, DNL, column FPN, missing codes, `doc/inl_dnl.png` and `doc/transfer.png` (after `make model`) | `doc/runs.md`, `doc/datasheet.md` |
| `make logic` | builds the sequencer and runs its Icarus bench over the 32-step and 1024-step windows | CI (`seq_bench`) |
| `make flow` | the kit's stock OpenROAD flow on the sequencer (1024 steps, sky130hd, 100 MHz, slow and fast corners, 5 % derate) in `build/flow` | CI (`seq_flow`) |
| `make timing`, `make plots` | the timing diagram `doc/timing.png`; the noise density plot `doc/noise_density.png`, then `make conv` | `doc/datasheet.md` |

## Ports

| port | domain | function |
|---|---|---|
| avdd, dvdd, vss | supply | 3.3 V analog, 1.8 V logic, one ground |
| iref | AVDD | 5 uA reference current into the bias block; also the tails' gate line |
| pix | AVDD | column line from the pixel's source follower, 0.7 to 1.75 V |
| ramp | AVDD | shared ramp, parked at its start level through auto-zero and sampling |
| vref | AVDD | reference level, the pixel's nominal reset level (1.7 V) |
| phi_az, phi1, s1, s2, phi2, en | DVDD | phases from the sequencer, in whole 10 ns cycles |
| q | DVDD | decision: high once the ramp has passed the trip |

## Phases

| phase | cycles | column does |
|---|---|---|
| phi_az | 0 to 40 | gates to their own drains; latch inputs to vcm2; SR cleared |
| phi1 | 0 to 41 | sig and rst plates at vref |
| output short | 41 to 73 | outputs shorted (NOR of phi1 and s2, made in the column) |
| s1 | 42 to 72 | rst plate follows the pixel's reset level, then is held |
| s2 | 73 to the end of phi2 | sig plate follows the pixel |
| phi2 | 100 to 100 + 10 x steps | comparison window, one ramp step per 10 cycles |
| en | cycles 8 and 9 of each step | latch strobe, in phi2 only |

The sequencer registers the ramp counter at each rising edge of en, tests the synchronised
q as a level four cycles later, and commits the first count that saw q high. A window with
no decision gives 1023 and the overrange flag. In reset the sequencer holds phi_az and phi1
high, so the column auto-zeroes while it waits.

After power-up, hold the sequencer in reset for 4 us, counted from the start of the supply
ramp, before the first conversion: the gates' common mode settles with a time constant of
about 0.4 us in auto-zero (schematic, the column runs in `doc/failures.md`). The `powerup` row ramps both supplies and the reference current from zero in 1 us, holds reset for 4 us from the start of the ramp and converts at pix 0.7 V: the code is exact at every corner (extracted, the CI run above), and on the schematic it still is with 2 us (`doc/column_runs.md`). With no reference current the bias block
leaves the tails and loads off: the tails' gate line sits at 19 to 29 mV, vbp at AVDD less
1 mV, the outputs at 1.33 to 1.35 V, and every node that `startup` watches stays between
0 V and AVDD (`startup`, extracted core, the run of the table above).

## Drawn core

![core layout](doc/core_layout.png)

`layout/core.tcl` places the kit's own device generators in Magic and wires them by
coordinates. The strip is 48.4 um wide and 196.3 um high, set by the nine 155 um resistor
segments on the left. Bottom to top: the tails (ABBA), the PMOS loads (ABBA) with the
CMFB-driven devices either side, the load and input cascodes with the CMFB's sense devices
in the output row, the auto-zero switches and their dummies right above it, the tail
cascodes and CMFB tails, the two input pairs (each one row of dummy A B B A A B B A A B B A
dummy), the reset-plate switches, and the 2 x 4 MIM array with its capm dummy strips left
and right:

| row | left | right |
|---|---|---|
| 4 (top) | CA3, signal plate | CA4, ramp plate |
| 3 | CA1, vref | CA2, vref |
| 2 | CB1, vref | CB2, vref |
| 1 | CB3, held reset plate | CB4, vref |

The reset unit sits only beside units on vref. The four gate lines run down the array's
central channel as one metal-4 bundle with vss shields between them, and shielded trim
lines make each gate's total capacitance equal to its partner's. `make pex` prints the
wiring onto the floating nodes against the plan's layout budgets (`layout/coupling.py`);
the partner gates' totals, the pair-to-pair coupling, the signal and ramp units' fringes,
the reset plate's budgets and the summed systematic term (0.85 mV against 1 mV) are met in
the extraction of the CI run above;
the output wiring and the phase-line and output couplings onto the gates are not
(`signoff/pending`).

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells: preamp, cmfb, sampler, latch, bias, lshift |
| `spice/` | core and column levels, and the gain resistor's sidewall load |
| `layout/` | the core's Magic script, its coupling report and its picture script |
| `rtl/` | the phase sequencer |
| `benches/` | ngspice decks, the d_cosim wrapper with its bench counter, and the post scripts that turn a run into figures |
| `signoff/` | the two configurations, the locked limits (equal copies) and the pending list |
| `runs/` | the configuration of the range crossings, outside CI |
| `tests/` | unit tests of the post scripts, cases, planted faults, the sequencer's Icarus bench, block benches of the latch and level shifter |
| `doc/` | review table, design failures, the records of runs outside CI, plots |
