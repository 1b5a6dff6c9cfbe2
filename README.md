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

Every figure comes from the schematic (the xschem netlists with junction areas, and the
estimated wire loads in `spice/core.spice` and `spice/column.spice`); no layout exists yet,
so the rows that name an extracted core are met on the schematic only. All of them were
made by one run of `signoff run signoff/kokcolumncds.toml` inside `.ci/run` on a fresh
clone, on 8 cores. Corners: tt 3.3 V / 1.8 V / 27 C; ss_cold 3.0 V / 1.62 V / -40 C with
passives high; ff_hot 3.6 V / 1.98 V / 85 C with passives low.

| row | limit | result | worst at | bench |
|---|---|---|---|---|
| wrong decisions at 1 mV overdrive, 100 ns strobe | 0 | 0 (9 runs, 120 strobes each) | every corner, pix 0.7, 1.2, 1.7 V | `decide` |
| trip shift for 50 mV pixel offset | +-0.5 mV | 0.05 mV | tt | `trip` |
| trip shift for 50 mV, mean +- 3 sigma, 30 seeds | +-2 mV | -0.66 to +0.74 mV | tt | `trip` |
| trip sigma after auto-zero, 30 seeds, pix 0.7 V | 1 mV | 0.64 mV | tt | `trip` |
| preamp DC gain, latch load | >= 34 dB | 36.1 to 40.6 dB | ff_hot | `gain` |
| input-referred noise 1 Hz to 1 GHz, 85 C (.noise estimate) | 800 uV | 239 to 274 uV | ff_hot | `noise` |
| power, whole column over one conversion | 150 uW | 121.9 uW | tt | `power` |
| code error, ten levels x two offsets | +-1 LSB | 0 LSB in all 20 runs | tt | `column` |
| code error, three levels x two offsets | +-1 LSB | 0 LSB in all 18 runs | every corner | `column` |
| CMFB phase margin | >= 45 deg | 51.1 to 73.9 deg | ff_hot | `loops` |
| auto-zero loop phase margin | >= 45 deg | 90.1 to 95.0 deg | ff_hot | `loops` |
| start-up from a 1 us supply ramp | 5 us | 1.5 to 2.2 us | ss_cold | `startup` |
| sequencer bench failures | 0 | 0 of 44,279 checks | Icarus | `seq_bench` |
| stretch: trip shift for 100 mV | +-1 mV | 0.05 mV | tt | `trip` |
| stretch: noise at 27 C | 500 uV | 213 to 242 uV | ff_hot | `noise` |

Other figures of the same run: output time constant 32 to 44 ns (`gain`), latch decision
1.5 to 3.2 ns after the strobe at 1 mV overdrive (`decide`), conversion gain 1.000 at
pix 0.7 V (`column`), latch inputs between 0.44 V and 1.34 V over the preamp's saturated
swing (`column`, limits 0.2 V and DVDD - 0.2 V). The power figure includes the five level
shifters and the 5 uA reference current, which the specification's budget leaves out.

Not built yet, and listed in `signoff/pending`: the drawn and extracted core, the model
(`model_agreement` rows), the sequencer's OpenROAD flow (`sequencer_route`, `_setup`,
`_hold`), the planted faults, `make corners` and `make mc`, the range crossings, the full
1024-step run and a datasheet. `.ci/run` took 745 to 904 s (12 to 15 minutes) on 8 cores over its last three runs, which gave the same figures.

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
no decision gives 1023 and the overrange flag. In reset the sequencer holds phi_az and phi1
high, so the column auto-zeroes while it waits. After power-up, hold the sequencer in reset
for 4 us before the first conversion: the gates' common mode settles with a time constant
of about 0.4 us in auto-zero. In a bench whose operating point was taken outside auto-zero,
the first three conversions tripped up to 1.2 mV off. Only the 4 us hold was simulated,
not a supply ramp followed by conversions.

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
