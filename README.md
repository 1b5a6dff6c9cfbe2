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
`spice/column.spice` (core, latch, bias, level shifters) above them. Cu is 400 fF, drawn as
two 10 x 10 um MIM halves of a sixteen-half common-centroid array. The core is drawn
(`layout/core.tcl`, a strip 45.8 um wide and 234.1 um high) and every column bench
simulates its extraction; the latch, bias block, level shifters and gates are not drawn yet.

## Results

Every figure below comes from one run of `.ci/run` on a fresh clone of commit `4a27579`
(later commits changed documents, `signoff/pending`, comments and the mismatch analysis
script `model/units.py` with its tests), with an empty HOME, on 8 cores that nothing else used. The core (preamp, CMFB, sampler) is its drawn layout, extracted with
capacitance by `signoff`; the bias, latch, level shifters and NOR gates stay schematics with
junction areas, which is why `signoff` labels each row "met on the schematic"; every bench
that loads the preamp outputs carries the gain resistor's sidewall as an estimated load
(`spice/sidewall.spice`). `loops` is the one exception: its breaks sit inside the core, so
it wires the core's three cells from their schematics, loaded with the extracted
capacitance of every net (`make wireloads` checks each load against the extraction).
Corners: tt 3.3 V / 1.8 V / 27 C; ss_cold 3.0 V / 1.62 V / -40 C with passives high;
ff_hot 3.6 V / 1.98 V / 85 C with passives low. Mismatch rows use 30 fixed seeds at tt,
`output_common_mode` 30 at ss_cold.

| row | limit | result | worst at | netlist | bench |
|---|---|---|---|---|---|
| 1 mV decisions within one 100 ns strobe | 0 wrong | 0 (9 runs, 120 strobes each) | every corner, pix 0.7, 1.2, 1.7 V | extracted | `decide` |
| trip shift for 50 mV pixel offset, either sign | +-0.5 mV | +0.30 mV (+0.30 for +50 mV, -0.20 for -50 mV) | tt | extracted | `trip` |
| trip shift for 50 mV, mean +- 3 sigma | +-2 mV | -1.37 to +1.28 mV | tt, 30 seeds | extracted | `trip` |
| trip sigma after auto-zero, pix 0.7 V | 1 mV | 0.56 mV | tt, 30 seeds | extracted | `trip` |
| preamp DC gain, latch load | >= 34 dB | 35.0 to 40.0 dB | ff_hot | extracted | `gain` |
| core DC gain (the core's own configuration) | >= 34 dB | 35.0 to 40.0 dB | ff_hot | extracted | `gain` |
| input-referred noise 1 Hz to 1 GHz, 85 C (a .noise estimate) | 800 uV | 188 to 228 uV | ff_hot | extracted | `noise` |
| power, whole column over one conversion | 150 uW | 124.9 uW | tt | extracted | `power` |
| code error, ten levels x two offsets | +-1 LSB | 0 LSB in all 20 runs | tt | extracted | `column` |
| code error, three levels x two offsets | +-1 LSB | 0 LSB in all 18 runs | every corner | extracted | `column` |
| CMFB phase margin | >= 45 deg | 61.1 to 64.1 deg | ss_cold | schematic, extracted loads | `loops` |
| auto-zero loop phase margin | >= 45 deg | 87.4 to 90.7 deg | ff_hot | schematic, extracted loads | `loops` |
| start-up from a 1 us supply ramp | 5 us | 2.38 to 2.56 us | ss_cold | extracted | `startup` |
| power-up, 4 us reset, then one conversion (own row) | +-1 LSB | 0 LSB | every corner | extracted | `powerup` |
| static trip less the ideal, pix 0.7, 1.2, 1.7 V (own row) | +-0.25 mV | -0.075 to +0.024 mV | tt at pix 1.7 V, ff_hot at pix 1.2 and 1.7 V | extracted | `decide` |
| conversion gain less one, from the static trips at pix 0.7 and 1.7 V (own row) | +-0.1 % | +0.000 to +0.010 % | ff_hot | extracted | `convgain` |
| output common mode less vocm, amplification phase (own row) | +-150 mV | -73 to +94 mV | ss_cold, 30 seeds | extracted | `outcm` |
| latch inputs started 100 mV apart, difference 1 ns before phi_az falls (own row) | +-0.1 mV | under 1.4e-8 mV | every corner | schematic latch | `latch_reset` |
| sequencer bench failures | 0 | 0 | Icarus | RTL | `seq_bench` |
| stretch: trip shift for 100 mV | +-1 mV | +0.50 mV | tt | extracted | `trip` |
| stretch: noise at 27 C | 500 uV | 166 to 200 uV | ff_hot | extracted | `noise` |
| model's trip shift less the transistors', 50 and 100 mV offset | +-0.3 mV | -0.05 to +0.08 mV | ff_hot | model and extracted | `model` |
| the same, sample by sample | +-0.3 mV | -0.08 to +0.10 mV | tt, 10 seeds | model and extracted | `model` |
| sequencer routing DRC, antenna and open nets | 0 | 0 | | sky130hd, routed | `seq_flow` |
| sequencer setup slack, 100 MHz, 5 % derate | >= 0 ns | +3.48 ns | slow corner | sky130hd, routed | `seq_flow` |
| sequencer hold slack, 5 % derate | >= 0 ns | +0.16 ns | fast corner | sky130hd, routed | `seq_flow` |

Other figures of the same run: output time constant 42.5, 47.1 and 37.2 ns at tt, ss_cold
and ff_hot (`gain`, budget 50 ns); latch decision 2.0 to 5.6 ns after the strobe at 1 mV
overdrive (`decide`); latch inputs between 0.47 V and 1.23 V over the preamp's saturated
swing (`column`, limits 0.2 V and DVDD - 0.2 V). The trip bench steps its ramp 0.1 mV at a
time over +-5 mV, so its trips and shifts are quantised to 0.1 mV; `decide` and `convgain`
use 0.05 mV steps over +-3 mV. The power figure includes the five level shifters and the
5 uA reference current, which the specification's budget leaves out. The core's own
configuration (`signoff/core.toml`) signs off: DRC clean in the kit's KLayout deck and
Magic's full rules, LVS matched, `core_gain` met at the three corners, and its planted
layout fault caught.

The static trip of the extracted column lies within 0.075 mV of the ideal at pix 0.7, 1.2
and 1.7 V at every corner, and every one of the 38 column runs latches the ideal code (before
the core was mended, its trip was 0.1 to 0.7 mV late and 23 of the 38 runs latched one code
high). The coupling report of the drawn core (`make coupling`, in `make test`) sums the
systematic trip at +0.077 mV at signals of both 0 V and 1 V (budget 0.12 mV, slope
0.000 mV/V); it reads about 0.1 mV above `decide` at tt. At ff_hot the static trips read
0.10 to 0.15 mV higher at reltol 1e-4 than at 1e-5 (solver error, `doc/failures.md`); the
row runs at reltol 1e-4, as every CI bench does.

Records outside CI, each with the run that made it: the mismatch records on the extracted
core of `4a27579` (`make mc`, 200 seeds at tt: trip sigma 0.594 mV, 50 mV shift -1.27 to
+1.32 mV at mean +- 3 sigma, no sample beyond 3 sigma, `doc/trip_histogram.png`; `make
mc_corners`, 30 seeds: 0.545 and 0.627 mV, -1.66 to +1.45 and -1.35 to +1.12 mV at ss_cold and
ff_hot; each seed listed and the spread's mechanism named) and the range crossings on the
schematic of `0b88bb5`, before the core's mending and not rerun since, in `doc/runs.md`;
the power-up margin, the bright-then-dark conversion, the pixel beyond its range and the full
1024-step conversion in `doc/column_runs.md` (schematic, each with its commit). The
model's agreement, its trip-sigma breakdown and its noise with frozen kT/C come from the
model bench's 13 runs in the CI run above (`model/summary.py` on that run's folders); the
conversion sweep of 1000 model columns (`make conv`) ran on that summary. Both are in
`doc/runs.md` and `doc/datasheet.md`. The datasheet carries the characteristics per corner,
the plots and the notes on integrating a row of columns. Design failures and their fixes
are in `doc/failures.md`, the review of the plan and the design in `doc/design_review.rst`.

`signoff/pending` lists what is open; no row of the specification is among it. The
coupling report's output wiring is 15.6 fF on outm against its 10 fF budget: the outputs
return to their auto-zero levels at the trip, so it moves no trip, and the extracted output
time constant still meets its 50 ns budget. Two partner-gate phase terms exceed their share
of the report's sum (phi_az and phi_az_b onto inam against inbm +0.084 mV, phi1 and phi1_b
+0.035 mV, each against 0.03 mV) while the sum meets its budget. The coupling report models
tt alone, where it reads about 0.1 mV above `decide`. The model's split between its
auto-zero injection and output terms is unchecked. The drawn latch's budgets (review M2)
wait for the latch's layout. The five planted faults are caught: the bias
block's reference diode drawn at L = 4 um fails `preamp_gain`; the reset-plate switch's
dummy driven by the switch's own phase fails `powerup_conversion`; the code taken from the
counter at the test instead of the strobe fails `sequencer_bench`; pair A's gate fingers
wired to pair B's gate line fail LVS; a reset half of the array swapped with the A+ half
beside it (LVS still matches) fails `conversion_gain` (-0.22 to -0.28 %). Both
configurations end in SIGNOFF PASS. `.ci/run` took 2244 s (37.4 minutes) on 8 cores in that
run, over the 30-minute aim: the model bench's 13 runs of 7 to 8 core-minutes and the 31
trip runs of 3 to 4 core-minutes take most of it. A second `.ci/run` on a fresh clone of
`afd02d0`, the commit that carries these records, printed the same figures to every digit
(signoff's `values.csv` of both runs compared), both configurations SIGNOFF PASS, in 2490 s
(41.5 minutes) on the same 8 cores, idle otherwise.

## Use

Two commands set up and run everything on a fresh machine of this kind:

| command | what it does |
|---|---|
| `make typ` | the whole column at tt, 27 C, on the extracted core: ten pixel levels, with and without 50 mV of pixel offset, each a run of auto-zero, sampling and a 32-step ramp window through the sequencer in Icarus |
| `make test` | what `.ci/run` calls: the unit tests, `signoff run` on each configuration in `signoff/`, the coupling report of the drawn core, the check of `loops`' wire loads against the extraction, then the pending list |

The project needs `signoff`, the sign-off command installed on this machine. It is the
project's sign-off, and only its last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that every failure stands in `signoff/pending`. It also needs ngspice 45 with XSPICE
d_cosim, Icarus Verilog, xschem, Magic, KLayout, OpenROAD with Yosys and
OpenROAD-flow-scripts (`$FLOW_HOME`, default `/opt/orfs/flow`) and the sky130A kit in
`$PDK_ROOT`, all on this machine; `.ci/run` installs pytest, numpy and matplotlib from PyPI.

Other targets, each recorded where the table says:

| target | what it does | record |
|---|---|---|
| `make layout`, `make pex`, `make png` | draws the core and prints its array's centroids, extracts it and prints its coupling report and gain, renders `doc/core_layout.png` | below |
| `make coupling`, `make wireloads` | the coupling report of the extracted core at signals of 0 V and 1 V; the `loops` bench's wire loads against the extraction | CI (`make test`) |
| `make mc` | `trip` at tt with 200 fixed seeds on the extracted core (`MC_CORES` cores, 2 unless given), histogram in `doc/trip_histogram.png` | `doc/runs.md` |
| `make mc_corners` | `trip` with 30 fixed seeds at ss_cold and at ff_hot on the extracted core | `doc/runs.md` |
| `make corners` | every bench at the three corners without mismatch, the same figures as CI's | not run apart from CI |
| `make crossings` | block benches, `decide` and `column` at the crossings of the specification's ranges | `doc/runs.md` |
| `make backtoback`, `make outofrange`, `make column1024` | bright then dark conversion, pixel beyond its range, the full 1024-step conversion | `doc/column_runs.md` |
| `make model` | the model bench at the three corners and over 10 seeds (the same runs as CI's `model` bench), its agreement with the transistors, the trip-sigma breakdown and the noise with frozen kT/C, `doc/model_agreement.png` | `doc/runs.md`, `doc/datasheet.md` (from CI's own runs) |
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

The latch's inputs are reset to vcm2 (about 0.9 V) through g5v0d10v5 NMOS switches driven
from a level shifter of their own on phi_az (AVDD swing), which keeps them on at ss_cold: the
`latch_input_reset` row above.
The core's auto-zero switches take phi_az through two NOR gates with a small MIM delay, so
the latch inputs are released 0.24 to 1.04 ns before the gates (schematic).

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
coordinates. The strip is 45.8 um wide and 234.1 um high. Bottom to top: the tails (ABBA),
the PMOS loads (ABBA) with the CMFB-driven devices either side, the output row (the load and
input cascodes, the CMFB's sense devices and the output short); above it, the gain resistor's nine
145 um segments on the left and, on the right, the auto-zero switches with their dummies
(each gate's NMOS pair under its PMOS pair, four equal cells), the tail cascodes and CMFB
tails, the two input pairs (each one row of dummy A B B A A B B A A B B A dummy), the
reset-plate switches, the capacitor array and the signal-plate switches on top.

The array is sixteen 10 x 10 um MIM halves of about 206 fF in two columns of eight, with capm
dummies on all four sides. Each 400 fF unit of the block diagram is two halves, and A+ and B+
take four each:

| row | left | right |
|---|---|---|
| 1 (top) | B+, vref | B- ref unit, vref |
| 2 | B+, vref | B- reset plate |
| 3 | A+, vref | A+, vref |
| 4 | A- ramp plate | A- signal plate |
| 5 | A- signal plate | A- ramp plate |
| 6 | A+, vref | A+, vref |
| 7 | B- reset plate | B+, vref |
| 8 | B- ref unit, vref | B+, vref |

Every gate's halves and every plate's halves are point-symmetric about the array's centre, so
a linear gradient moves no gate's total and no ratio that a row rests on (signal to ramp,
reset to signal, the A side to the B side); `make layout` prints each centroid's offset from
the centre (all 0.000 um) and the reset halves' neighbours, which are only halves on vref.
The four gate lines run down the array's central channel as one metal-4 bundle with vss
shields between them, and shielded trim lines keep each gate's total equal to its partner's.
pix enters S1 from the left lines, away from the pairs' gate straps; S1's own pix coupling
onto the held plate is cancelled by a short shielded pix stub onto inbp (0.160 fF, which acts
on 400 fF where the held plate's 0.087 fF acts on about 219 fF with the other sign); each gate's
auto-zero cell sees phi_az and phi_az_b alike.

`make pex` prints the wiring onto the floating nodes against the layout budgets
(`layout/coupling.py`): each coupling's trip at signals of 0 V and 1 V, weighted by when its
charge arrives and by the swing left after its switch opens, the sum (+0.077 mV at both, budget
0.12 mV), its slope, and each partner pair's share of the sum. In the extraction of the CI run
above the sum, the partner gates' totals (0.50 fF apart) and their couplings (0.28 fF apart)
are met; the output wiring and two phase terms over their shares stand in `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells: preamp, cmfb, sampler, latch, bias, lshift |
| `spice/` | core and column levels, and the gain resistor's sidewall load |
| `layout/` | the core's Magic script, its array's centroid check, its coupling report and its picture script |
| `rtl/` | the phase sequencer |
| `benches/` | ngspice decks, the d_cosim wrapper with its bench counter, and the post scripts that turn a run into figures |
| `signoff/` | the two configurations, the locked limits (equal copies) and the pending list |
| `runs/` | the configuration of the range crossings, outside CI |
| `tests/` | unit tests of the post scripts, cases, planted faults, the sequencer's Icarus bench, block benches of the latch and level shifter |
| `doc/` | review table, design failures, the records of runs outside CI, plots |
