# Whole-column runs of special cases

These runs put the whole column in ngspice as the `column` bench does: every block as
transistors, the pixel and ramp behind kit poly resistors, and the sequencer (`rtl/seq.sv`
in `benches/column_logic.sv`) in Icarus through d_cosim. Every figure below comes from the
schematic. Power-up is now a CI row of the project's own (`powerup_conversion`); the other
cases are make targets, which run their benches with
`signoff sim --schematic` through `runs/column_runs.toml`, which includes the project's
configuration and adds the benches and rows below, so that signoff judges each figure.
Every run has its own folder under `build/runs`.

The back-to-back and out-of-range records were rerun on 24 December 2026 on the mended
circuit (commit `4a27579`, each section says so); the power-up margin and the full 1024-step
conversion were not rerun since the mending. The records were first made on 23 December 2026 (UTC) at commit 0cc199a, with no local change to
`xschem/`, `spice/`, `rtl/`, `benches/column_logic.sv` or the configuration (the power-up
run on the schematic in an export of that commit, as the tree had moved on by then). From that
commit on the configuration judges the drawn core extracted, and the phase-line loads that
`spice/column.spice` estimated before layout are gone from the schematic runs. These
benches probe the sampler's plates by their schematic names, so they run on the schematic.
The same targets at commit b383270, with the phase-line estimates, gave the same codes,
plate figures within 0.1 uV and latch margins within 1 mV. Run times are wall times on two cores.

The new decks put a breakpoint on every clock edge (a PWL source on a resistor, tied to
nothing else). Without it the 32-step window of the hold benches stopped d_cosim with
"time reversal in Icarus Shim VPI" at ff_hot: ngspice stepped across a sequencer edge,
rejected the step, and d_cosim cannot take a step back.

## Power-up, then convert

Bench `powerup` (`benches/powerup.sp`, post script `benches/column.py`). AVDD, DVDD, the
reference current, vref, the pixel and the parked ramp rise from zero in 1 us. The
sequencer's phases leave the logic through `sky130_fd_sc_hd__buf_2` drivers on DVDD, so
they rise with DVDD. Reset, and so auto-zero, is held for 4 us counted from time zero, the
start of the supply ramp, which leaves 3 us after the supplies have reached their level.
One conversion at pix 0.7 V with a 32-step window follows and is judged as in `column`.

The bench is now the CI row `powerup_conversion` in `signoff/kokcolumncds.toml`. This
record was made before that, through a scratch copy of the configuration that included
`signoff/kokcolumncds.toml` and added its bench and row (`build/scratch/powerup.toml`, not
committed):

    signoff sim build/scratch/powerup.toml powerup --corner tt,ss_cold,ff_hot --schematic -j 2 --out build/runs/powerup    (76 s)
    signoff sim build/scratch/powerup.toml powerup --corner tt,ss_cold,ff_hot -j 1 --out build/runs/powerup_extracted    (180 s)

| corner | code (ideal), schematic | vocm at 4 us | output common mode at 4 us | latch inputs, low to high | code (ideal), extracted core |
|---|---|---|---|---|---|
| tt | 17 (17) | 2.000 V | 1.864 V | 0.547 to 1.147 V | 17 (17) |
| ss_cold | 17 (17) | 2.233 V | 2.053 V | 0.608 to 1.193 V | 17 (17) |
| ff_hot | 17 (17) | 1.789 V | 1.672 V | 0.463 to 1.057 V | 17 (17) |

Verdict: met at every corner on the schematic and on the extracted core (limit +-1 LSB).
The extracted run used the GDS that the layout script in the tree made at 03:45 UTC, while
that script still had local changes. The schematic run at commit 0b88bb5 (gain resistor
segments of 155 um) gave the same codes.

The README asks for 4 us of reset after power-up, counted from the start of the supply
ramp, the stricter of the two readings; it holds at every corner. Two shorter resets show the margin. They were scratch
copies of the deck with its times moved and the wrapper built with
`-P column_logic.RESET_NS=2000` or `1000`, run on the schematic of b383270, and are not
committed:

| reset, from time zero | tt | ss_cold | ff_hot |
|---|---|---|---|
| 4 us (the bench) | 0 LSB | 0 LSB | 0 LSB |
| 2 us (1 us after the ramp) | 0 LSB | 0 LSB | 0 LSB |
| 1 us (as the supplies arrive) | 0 LSB | -1 LSB | 0 LSB |

## Back to back

Bench `backtoback` (`benches/backtoback.sp`, post `benches/column_runs.py backtoback`).
One transient holds reset for 4 us and then runs two conversions: pix 0.7 V (bright), then
pix 1.7 V (dark). The pixel returns to its reset level after the first window, the ramp
parks at r0 again, and each window starts 16.5 steps below its own ideal trip. The dark
conversion starts with q still high from the bright one.

    make backtoback

Rerun on the mended circuit (the latch reset on its own level shifter, the replica-biased
CMFB), in the work tree of commit `4a27579` with documents changed only, on 2 cores beside
the 8-core mismatch record:

| corner | bright code (ideal) | dark code (ideal) | q before conversion 2 | q after its phi_az | latch input margin |
|---|---|---|---|---|---|
| tt | 17 (17) | 17 (17) | 1.80 V | 0.04 mV | 0.550 V |
| ss_cold | 17 (17) | 17 (17) | 1.62 V | 0.05 mV | 0.416 V |
| ff_hot | 17 (17) | 17 (17) | 1.98 V | 0.07 mV | 0.476 V |

At `0cc199a`, before the mending, the margins were 0.546, 0.342 and 0.463 V with the same
codes.

The latch input margin is the closest approach of either latch input to either rail over
both conversions.

Verdict: met at every corner. Both codes are exact, and q is high when the second
conversion starts and cleared by its auto-zero phase (D3).

## Out of range

Bench `outofrange` (`benches/outofrange.sp`, post `benches/column_runs.py outofrange`).
One conversion with the signal level at 0.6 V or 1.8 V (the specification's range is 0.7
to 1.7 V) and the reset level at 1.7 V, the window placed as in `column`. The code must be
right or the sequencer's overrange result (1023 with the flag). The held reset plate is
read against the pixel 5 ns before S1 opens, and the signal plate 5 ns before S2 opens.
The latch inputs are watched from the end of auto-zero to the end of the conversion.

    make outofrange

Rerun on the mended circuit, as the back-to-back run above:

| corner | pix | code (ideal) | S1 plate less pixel | S2 plate less pixel | latch inputs, low to high | margin |
|---|---|---|---|---|---|---|
| tt | 0.6 V | 17 (17) | 0.07 uV | 11.3 uV | 0.550 to 1.143 V | 0.550 V |
| tt | 1.8 V | 17 (17) | 0.07 uV | 23.5 uV | 0.576 to 1.101 V | 0.576 V |
| ss_cold | 0.6 V | 17 (17) | 0.04 uV | 4.6 uV | 0.603 to 1.203 V | 0.417 V |
| ss_cold | 1.8 V | 17 (17) | 0.04 uV | 28.4 uV | 0.650 to 1.181 V | 0.439 V |
| ff_hot | 0.6 V | 17 (17) | 0.08 uV | 12.2 uV | 0.476 to 1.063 V | 0.476 V |
| ff_hot | 1.8 V | 17 (17) | 0.08 uV | 16.8 uV | 0.480 to 0.982 V | 0.480 V |

Verdict: met at every corner and level. Both codes are exact, so the overrange result was
not needed. Both plates settle far inside 1 mV, and the latch inputs stay at least 0.41 V
from either rail (limit 0.2 V, D6); at `0cc199a` the least margin was 0.34 V. S1 samples the reset level, which is 1.7 V in both
cases, so only S2 sees a level beyond the range; a reset level beyond it was not run. At
pix 1.8 V the window lies below the parked ramp, at 0.38 to 0.41 V.

## Full 1024-step conversion

Benches `column1024` (`benches/column1024.sp`) and `window32` (`benches/window32.sp`), post
`benches/column_runs.py hold`, at ff_hot and pix 0.7 V. Both share `benches/hold.spice`:
the same pixel, the same staircase of 1 mV per 100 ns (a line plus a sawtooth), the same
measures and the same simulator settings. The full conversion uses the sequencer with
`STEPS = 1024` (`build/rtl/column_logic_1024.vvp`, built with `-P column_logic.STEPS=1024`)
and a ramp that starts half a step below r0, so the ideal trip falls between strobes 1000
and 1001 and the reset plate is held for about 100 us. The window is the 32-step one of
`column`.

The trip of each run is the ramp level, less the parked level r0 that the run simulated,
at which the latch input difference changes sign. The difference is read 1 ns before each
strobe and interpolated between the two strobes around the sign change; the latched code
agrees with it in every run. The preamp's own trip is found the same way from its output
difference, and the latch offset is the latch input difference where the preamp output
difference crosses zero. The held plate's drift runs from 8 ns after S1 opens to the
strobe past the trip. `column_runs.py compare` then holds the two trips to 0.2 mV.

Both benches run at reltol = 1e-6 and, once each, at gmin = 1e-15 and at ngspice's
default gmin. The reason for the tolerance is in the tolerance series below.

    make column1024    (1507 s; each full conversion about 24 min)

| gmin | bench | code (ideal) | trip | preamp trip | latch offset | reset plate drift (hold) | latch inputs, low to high |
|---|---|---|---|---|---|---|---|
| 1e-15 | window32 | 17 (17) | 999.814 mV | 999.816 mV | -0.015 mV | +0.007 mV (2.05 us) | 0.463 to 1.057 V |
| 1e-15 | column1024 | 1001 (1001) | 999.715 mV | 999.685 mV | +0.163 mV | -0.122 mV (100.45 us) | 0.388 to 1.057 V |
| default | window32 | 17 (17) | 999.874 mV | 999.878 mV | -0.019 mV | +0.072 mV (2.05 us) | 0.463 to 1.057 V |
| default | column1024 | 1004 (1001) | 1002.61 mV | 1002.68 mV | -0.372 mV | +3.19 mV (100.75 us) | 0.388 to 1.057 V |

The pixel's reset-to-signal difference that the runs simulated is 1000.0 mV in all four.

Verdict: met at gmin = 1e-15. The full conversion's trip lies 0.099 mV below the
window's (limit 0.2 mV), its code is exact, and its latch inputs stay 0.39 V or more from
either rail over the whole conversion (D6). At the default gmin the reset plate drifts
3.19 mV over the hold and the trip moves 2.74 mV up (code 1004, +3 LSB), the simulator
artefact that the plan predicted at about +3 mV (E5). `make column1024` prints that
comparison and fails only on the one at gmin = 1e-15.

### Tolerance series

At the configuration's reltol = 1e-4 the full conversion failed. These runs were
made on the schematic of commit b383270, with the phase-line estimates; the windows at
1e-5 and 1e-6 ran in an export of that commit, because the configuration had moved to the
extracted core in the meantime. All are at gmin = 1e-15.

    make column1024    (at b383270, when the decks ran at the configuration's reltol, now --at hold_reltol=0; 517 s)
    signoff sim runs/column_runs.toml column1024 --corner ff_hot --at hold_gmin=1e-15 --at hold_reltol=1e-5 -j 1 --out build/runs/column1024_reltol1e-5    (757 s)
    signoff sim runs/column_runs.toml column1024 --corner ff_hot --at hold_gmin=1e-15 --at hold_reltol=1e-6 -j 1 --out build/runs/column1024_reltol1e-6    (1373 s)
    signoff sim runs/column_runs.toml window32 --corner ff_hot --at hold_gmin=1e-15 --at hold_reltol=R -j 1 --out build/runs/window32_reltolR    (45 to 66 s)

| reltol | full conversion: code (ideal) | trip | preamp trip | latch offset | window trip | full less window |
|---|---|---|---|---|---|---|
| 1e-4 | 1011 (1001) | 1010.28 mV | 999.95 mV | 56.5 mV | 999.81 mV | +10.47 mV |
| 1e-5 | 1002 (1001) | 1001.14 mV | 999.67 mV | 7.91 mV | 999.78 mV | +1.36 mV |
| 1e-6 | 1001 (1001) | 999.68 mV | 999.65 mV | 0.165 mV | 999.78 mV | -0.10 mV |

At 1e-4 the code was 10 LSB late (13 LSB at the default gmin). The preamp's own trip
agreed with the window's within 0.15 mV, and the reset plate drifted only 0.11 mV, so the
error sat in the latch. Its inputs are AC coupled and reset only in phi_az. While the
preamp is saturated every strobe kicks them, by about 250 mV on the high side and 90 mV
on the low side, and back, and the full conversion has about 1000 strobes before its trip
against 17 in the window. Only the two reset switches, off, and the input pair's gates touch
these nodes in the hold, yet at 1e-4 they gained a 56.5 mV difference, which at a ramp-to-latch-input gain of about 5.5 cost 10 mV
of trip. The offset falls 7 times for the first decade of reltol and 48 times for the
second, and the window does not move, so we take it as the Newton residual that each kick
leaves on the two floating nodes, summed over a thousand kicks. The dithered decisions at
reltol = 1e-3 in the failure notes are probably the same effect. Long holds therefore run at
reltol = 1e-6 as well as gmin = 1e-15, and the record says so. The 32-step rows in CI
(about 17 kicks before the trip) are not affected: the window's trip moves 0.03 mV
between 1e-4 and 1e-6.
