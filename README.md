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

RESULTS_INTRO

| row | limit | result | worst at | netlist | bench |
|---|---|---|---|---|---|
RESULTS_TABLE

RESULTS_AFTER

## Use

Two commands set up and run everything on a fresh machine of this kind:

| command | what it does |
|---|---|
| `make typ` | the whole column at tt, 27 C, on the extracted core: ten pixel levels, with and without 50 mV of pixel offset, each a run of auto-zero, sampling and a 32-step ramp window through the sequencer in Icarus |
| `make test` | what `.ci/run` calls: the unit tests, `signoff run` on each configuration in `signoff/`, the coupling report of the drawn core, then the pending list |

The project needs `signoff`, the sign-off command installed on this machine. It is the
project's sign-off, and only its last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that every failure stands in `signoff/pending`. It also needs ngspice 45 with XSPICE
d_cosim, Icarus Verilog, xschem, Magic, KLayout and the sky130A kit in `$PDK_ROOT`, all on
this machine; `.ci/run` installs pytest and numpy from PyPI, and `make mc` needs matplotlib
from PyPI for its histogram.

Other targets, each recorded where the table says:

| target | what it does | record |
|---|---|---|
| `make layout`, `make pex`, `make png` | draws the core, extracts it and prints its coupling report and gain, renders `doc/core_layout.png` | below |
| `make mc` | `trip` at tt with 200 fixed seeds on the schematic, histogram in `doc/trip_histogram.png` | `doc/runs.md` |
| `make corners` | every bench at the three corners without mismatch, the same figures as CI's | not run apart from CI |
| `make crossings` | block benches, `decide` and `column` at the crossings of the specification's ranges | `doc/runs.md` |
| `make backtoback`, `make outofrange`, `make column1024` | bright then dark conversion, pixel beyond its range, the full 1024-step conversion | `doc/column_runs.md` |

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
about 0.4 us in auto-zero. POWERUP_SENTENCE With no reference current the bias block
leaves the tails and loads off: at tt the tails' gate line sits at 11 mV, vbp at 3.21 V,
the outputs at 1.39 V, and every node that `startup` watches stays between 0 V and 3.23 V
(`startup`, schematic, the run of this README's table).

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
COUPLING_SENTENCE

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
