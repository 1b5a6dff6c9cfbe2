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
`spice/column.spice` (core, latch, bias, level shifters) above them.

## Results

RESULTS_TABLE

## Use

Two commands set up and run everything on a fresh machine of this kind:

| command | what it does |
|---|---|
| `make typ` | the whole column at tt, 27 C: ten pixel levels, with and without 50 mV of pixel offset, each a run of auto-zero, sampling and a 32-step ramp window through the sequencer in Icarus |
| `make test` | what `.ci/run` calls: the unit tests, then `signoff run` on each configuration in `signoff/`, then the pending list |

The project needs `signoff`, the sign-off command installed on this machine. It is the
project's sign-off, and only its last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that every failure stands in `signoff/pending`. It also needs ngspice 45 with XSPICE
d_cosim, Icarus Verilog, xschem and the sky130A kit in `$PDK_ROOT`, all on this machine;
`.ci/run` installs pytest and numpy from PyPI.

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
no decision gives 1023 and the overrange flag.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells: preamp, cmfb, sampler, latch, bias, lshift |
| `spice/` | core and column levels |
| `rtl/` | the phase sequencer |
| `benches/` | ngspice decks, the d_cosim wrapper with its bench counter, and the post scripts that turn a run into figures |
| `signoff/` | the configuration, the locked limits (an equal copy) and the pending list |
| `tests/` | unit tests of the post scripts, the sequencer's Icarus bench, block benches of the latch and level shifter |
| `docs/` | review table and design failures |
