# Review table

The plan's review found D1 to D10 by reading; a second review of the plan found two more
cases (R1, R2). Each row names the run that covers it and where it stands now. Every figure
below is from the schematic, in `signoff run signoff/kokcolumncds.toml`, unless it says
otherwise; no layout exists yet.

| id | finding | covered by | status |
|---|---|---|---|
| D1 | Released plates change the active gate's divider | `column` at ten levels and two offsets (code error), `conversion_gain` printed by `column` | ramp and ref plates wired to their buses, S2 closed to the end of phi2; code error 0 LSB at every tt run, conversion gain 1.000 at pix 0.7 V |
| D2 | The preamp lags the 1 mV / 100 ns staircase | `decide` (wrong_decisions), `gain` (tau_ns) | 0 wrong decisions at three levels and three corners; tau 31 to 43 ns |
| D3 | Code capture one step late; q never cleared | `tests/seq/seq_tb.sv` as bench `seq_bench` (first strobe, mid window, bright then dark, overrange, reset); `column` | capture and clear as planned, failures = 0; the back-to-back case in the whole column is not run yet (pending) |
| D4 | The noise figure is an artefact of the method | `noise` with its known-answer tests (`tests/test_noise.py`) | differential density at the latch input over the low-frequency ramp gain; no switch term was negative at any corner |
| D5 | Trip-sigma budget missed two terms | `trip_sigma` (30 seeds) | met, see the results table; the model's term breakdown is not built (pending) |
| D6 | Latch inputs leave the safe window while the preamp is saturated | `column` prints `latch_in_low_v` and `latch_in_high_v` | within 0.2 V of both rails in the column runs; the full 1024-step ff_hot run is not run yet (pending) |
| D7 | Each pair works at large signal when there is an offset | `fpn_shift_mc`, `model_agreement_mc` | `fpn_shift_mc` met; the model is not built (pending) |
| D8 | No CI time budget | every bench sets `minutes`; CI wall time in the README | recorded in the README |
| D9 | Frozen kT/C not budgeted | the model's noise output | not built (pending with the model) |
| D10 | The held plate's switch injects a level-dependent charge | `fpn_shift_tt`, `fpn_shift_mc` | S1 is a small PMOS switch with a half-size dummy; see `docs/failures.md` for the two versions before it |
| R1 | The reset sample is taken with the preamp output off balance | `fpn_shift_tt`, `fpn100_shift_stretch` | fixed: output short from the end of phi1 until S2 closes, and input cascodes |
| R2 | Trip sigma measured at mid-range, where the ratio error is half its worst | `trip_sigma`, `fpn_shift_mc` | fixed: the trip bench runs at pix 0.7 V, a 1.0 V signal |
