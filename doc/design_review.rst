Design review
=============

The plan was reviewed by reading before any circuit existed (D1 to D10), a second time before
the first circuit (R1, R2), once more after the first circuit, before the layout and the
model (E1 to E5), then on the landed drawn core (L1 to L9) and on the plan to mend it and draw
the column (M1 to M5). Every case below names the run that covers it and where it stands.
Figures are from ``signoff run`` on the configurations in ``signoff/`` in the CI run that the
README's results name, unless a row names another run; each says whether it comes from the
schematic or the extracted core. The rows before L1 keep the figures of the run that closed
them, on the core as it was then drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by, and status
   * - D1
     - Released plates change the active gate's divider: the trip falls at 0.56 x CDS.
     - Binding rows missed
     - Ramp and ref plates wired to their buses, S2 closed to the end of phi2, only the rst
       plate released.
     - ``column`` at ten levels and two offsets; ``conversion_gain`` from ``convgain``'s static
       trips (L7). Met.
   * - D2
     - The preamp lags the 1 mV / 100 ns staircase (tau 0.53 us).
     - Binding row missed
     - Output time constant at most 50 ns in circuit, gain bounded above by the resistor
       across the outputs.
     - ``decide`` at every corner on the extracted core: no wrong decision; ``gain`` prints
       ``tau_ns`` (E3).
   * - D3
     - Code capture one step late; q never cleared between conversions.
     - Binding rows missed
     - Count registered at each en edge, q tested as a level, SR cleared in phi_az,
       overrange gives 1023 and a flag.
     - ``seq_bench`` (Icarus, met): 16 cases in each of the 32-step and 1024-step windows,
       among them bright then dark, a trip at the first strobe, overrange and a reset in
       phi_az, S1 and phi2; the planted fault ``code_at_test`` (the count taken at the test
       instead of the strobe) fails it. ``make backtoback`` (``doc/column_runs.md``): bright
       then dark conversion, both codes exact at every corner, q cleared by the second
       auto-zero; schematic.
   * - D4
     - The noise figure is an artefact of the method (integration band, negative switch
       noise, gmin-biased gates).
     - Binding row unreliable
     - Differential output noise over the low-frequency ramp gain; gates biased through
       bench-only inductors; a negative S2 channel term bounded by 4kT/Ron, found by its
       spectrum so that it also works on the extracted core.
     - ``noise`` with the tests of its post script. No term was negative at any corner in
       the CI run on the extracted core.
   * - D5
     - Trip-sigma budget missed the capacitor-ratio and latch terms.
     - Binding row at risk
     - 400 fF units (ratio sigma about 0.06 %), latch gain at the strobe at least 10.
     - ``trip_sigma`` (30 seeds) and ``make mc`` (200 seeds, ``doc/runs.md``). The model's
       breakdown over CI's 10 model seeds on the extracted core (``doc/datasheet.md``):
       capacitor ratio 0.50 mV, injection 0.25 mV, latch over gain 0.21 mV, pairs and tails
       0.00 mV (stored by auto-zero), root sum 0.60 mV.
   * - D6
     - Latch inputs leave their window while the preamp is saturated.
     - Binding rows missed
     - Coupling ratio and vcm2 chosen for the window; long reset switches.
     - ``column`` prints the latch inputs' extremes: 0.47 to 1.23 V over the CI runs,
       extracted core. ``make outofrange`` (pix 0.6 and 1.8 V, rerun on the mended circuit)
       keeps them at least 0.41 V from either rail and ``make column1024`` (before the
       mending) 0.34 V; schematic, ``doc/column_runs.md``.
   * - D7
     - Each pair works at large signal under pixel offset, so a gm-at-balance model fails.
     - Model row missed
     - Pairs with a wide linear range; the model will use large-signal transfers.
     - ``fpn_shift_mc``; ``model_agreement`` and ``model_agreement_mc`` (``model``, DC
       transfers of each pair at each conversion's gates): met, -0.05 to +0.08 mV at the
       corners and -0.08 to +0.10 mV over 10 seeds. The large-signal remainder is 0.5 to
       0.8 mV of the 100 mV shift in three of the seeds (5, 6 and 9).
   * - D8
     - No CI time budget.
     - CI over its limit
     - Every bench sets ``minutes``; trips found in one transient.
     - CI wall time in the README.
   * - D9
     - Frozen kT/C not budgeted.
     - Budget missed
     - Cu of 400 fF; the term goes into the model's noise, outside the .noise row.
     - The model's noise (``model``, ``make model``): frozen kT/C 0.34 mV at 27 C and 0.37 mV
       at 85 C at tt (auto-zero 0.31 mV, S1 0.14 mV), beside the .noise estimate, in the
       datasheet; outside the ``noise`` row.
   * - D10
     - The held plate's switch injects a level-dependent charge.
     - Binding row missed
     - S1 a small PMOS switch with a half-size dummy, driven so that it opens before the
       dummy closes.
     - ``fpn_shift_tt``, ``fpn_shift_mc``; the model's S1 injection term (``model``). The
       planted fault ``s1_dummy_phase`` (the dummy on the switch's own phase) moves that
       term at tt from -0.38 to +14.6 mV and fails ``powerup_conversion``.
   * - R1
     - The reset sample is taken with the preamp output off balance: 5.3 mV shift at 50 mV.
     - Binding row missed
     - Outputs shorted from the end of phi1 until S2 closes; input cascodes.
     - ``fpn_shift_tt``, ``fpn100_shift_stretch``.
   * - R2
     - Trip sigma measured at mid-range, where the ratio error is half its worst.
     - Binding row could pass falsely
     - The trip bench runs at pix 0.7 V.
     - ``trip_sigma``, ``fpn_shift_mc``.
   * - E1
     - The held reset plate ``prst`` is a fifth floating node; 0.5 fF from the signal plate
       moves the trip by -2.3 mV.
     - Binding rows missed
     - ``prst`` a protected node; the rst unit only beside static-bottomed units; budgets for
       every protected node.
     - ``layout/coupling.py`` on the extracted core (``make pex`` and ``make test``), with
       its tests; the extracted ``trip``, ``decide`` and ``column`` rows. prst's budgets and
       the systematic sum (+0.077 mV against 0.12 mV at both signals, L2) are met; the output
       wiring and two partner-gate phase terms over their shares stand in
       ``signoff/pending`` (M3).
   * - E2
     - A separate block deck cannot share the trip deck's mismatch draw.
     - Model row missed
     - Every model parameter of a sample from runs of one deck with the trip deck's
       instance list.
     - ``model``: every run of a sample (trip, sampling, transfer, latch, two noise runs)
       uses the trip deck's instances in its order and starts from its auto-zero operating
       point, whose gates and outputs carry the sample's mismatch; the bench fails if any
       run's differ by more than 10 uV, and they differ by at most 0.01 uV. The model
       bench's own transistor trips for seeds 1 to 10 equal the ``trip`` bench's
       (``doc/runs.md``). ``model_agreement_mc`` met; ``doc/model_agreement.png``.
   * - E3
     - The benches' resistor lacks its sidewall capacitance; tau at ss_cold about 73 ns.
     - Budget missed, binding row at risk
     - The sidewall term is an explicit estimated load (``spice/sidewall.spice``) in every
       bench; the preamp was mended for it (``doc/failures.md``).
     - ``gain`` prints ``tau_ns``: 42.5, 47.1 and 37.2 ns extracted at tt, ss_cold and ff_hot.
       The one run with the kit's libs.tech/ngspice resistor model is in
       ``doc/failures.md``; ``decide`` at every corner.
   * - E4
     - A ring of full dummy units does not fit the strip.
     - Layout rule broken
     - A 2 x 4 array with narrow capm dummy strips.
     - DRC of the drawn core (``signoff run signoff/core.toml``), clean. The array is now
       sixteen halves in two columns of eight with capm dummies on all four sides (L3); the
       strip is 45.8 by 234.1 um.
   * - E5
     - ngspice's default gmin drifts the held plate by +3 mV over a 1024-step hold.
     - Run would judge the simulator
     - Long holds run with gmin = 1e-15.
     - ``make column1024`` (``doc/column_runs.md``), schematic at ff_hot: at gmin 1e-15 the
       full conversion trips 0.10 mV from the 32-step window (limit 0.2 mV), once ngspice's
       reltol is 1e-6 as well; at the default gmin the held plate drifts +3.2 mV.
   * - L1
     - The extracted trip was late because of the pixel line and unequal phase edges, not the
       outputs: +0.12 / +0.42 / +0.72 mV at pix 0.7 / 1.2 / 1.7 V at tt (``decide``).
     - Binding rows at risk
     - pix enters S1 from the left lines, away from the pairs' gate straps; S1's own 0.087 fF
       of pix onto the held plate cancelled by a 0.160 fF shielded pix stub onto inbp; each
       gate's phase drop with equal phi_az and phi_az_b overlap and equal neighbours; s1_b and
       phi1 trimmed onto prst and inap (``doc/failures.md``, the core mended).
     - ``static_trip`` (``decide`` on the extracted core at pix 0.7, 1.2 and 1.7 V, every
       corner, +-0.25 mV): met, -0.075 to +0.024 mV over the nine runs (tt -0.025 / -0.025 / -0.075, ss_cold +0.024 / -0.025 / -0.025, ff_hot -0.026 / -0.075 / -0.075 mV at pix 0.7 / 1.2 / 1.7 V). The column rows' codes: all 38 runs of ``column_typ`` and ``column_corners`` latch the ideal code, none one code high (23 of 38 were before the mending).
   * - L2
     - The coupling report summed the systematic trip at one signal only, and counted inbm's
       early charge on the wrong capacitance.
     - Check could pass falsely
     - ``layout/coupling.py`` sums at a signal of 0 V and of 1 V, weights each charge by when
       it arrives and by the swing left after its switch opens, holds the signal and ramp
       fringe difference inside the sum, prints the slope and the per-net limits derived from
       the sum, and prints ``decide``'s static trips beside its prediction.
     - The report's tests (``tests/test_coupling.py``, among them a case that cancels at one
       signal and not at the other) and ``make coupling`` in ``make test``: sum +0.077 mV at
       both signals (limit 0.12 mV), slope 0.000 mV/V; met. It reads about 0.1 mV above
       ``decide`` at tt.
   * - L3
     - The capacitor array was not common centroid, which the specification asks for.
     - Requirement missed
     - Sixteen 10 x 10 um halves in two columns of eight, every gate's and plate's centroid on
       the array's centre, the reset halves beside static-bottomed halves only, capm dummies on
       all four sides (``layout/core.tcl``, ``layout/centroid.py``).
     - ``make layout`` prints every centroid offset (all 0.000 um) and the reset halves'
       neighbours (vref only); the arithmetic's tests fail on a swapped half. The planted
       layout fault ``array_reset_half_swapped`` fails ``conversion_gain`` (-0.22 to -0.28 %
       in the fault run). Met.
   * - L4
     - The CMFB had no range left at ss_cold under mismatch.
     - Binding rows at risk
     - The fixed loads' shortfall removed at its source by a replica bias, the CMFB's sense
       devices at L = 3 um, loop gain kept.
     - ``output_common_mode`` (``outcm``, 30 seeds at ss_cold, +-150 mV): met, -73.4 to +93.8 mV over the 30 seeds.
       ``loops`` at every corner: CMFB phase margin 61.1 to 64.1 deg, auto-zero loop 87.4 to 90.7 deg; gain 35.0 to 40.0 dB, output time constant 37.2 to 47.1 ns, noise at 85 C 188 to 228 uV (a .noise estimate), all on the extracted core but ``loops``.
   * - L5
     - The latch's input reset switches stayed off at ss_cold.
     - Binding rows at risk
     - g5v0d10v5 NMOS reset switches (W/L 0.42/0.5) driven from their own level shifter on
       phi_az, vcm2 kept near 1 V (M1).
     - ``latch_input_reset`` (``latch_reset``: inputs started 100 mV apart, their difference
       1 ns before phi_az falls, +-0.1 mV): met, at most 1.3e-8 mV at the three corners. On the old switches the same
       bench left 94 mV (``doc/failures.md``).
   * - L6
     - The 30-seed trip sigma rested on a heavy tail.
     - Binding row at risk
     - Mechanism found: the MIM ratio draw of the signal and ramp plates (``doc/runs.md``),
       not a circuit fault; the trip bench's window widened to +-5 mV after one CI seed
       tripped outside +-3 mV with 100 mV of offset.
     - ``make mc`` (200 seeds, tt) and ``make mc_corners`` (30 seeds, ss_cold and ff_hot) on
       the extracted core, outside CI: trip sigma 0.594, 0.545 and 0.627 mV at tt, ss_cold
       and ff_hot, no sample beyond 4 sigma (none beyond 3 at tt), the 50 mV shift -1.66 to
       +1.45 mV at mean +- 3 sigma at worst (ss_cold); the per-seed list, the histogram and
       the mechanism (the MIM ratio draw for the trip, the pairs' weights for the shift) are
       in ``doc/runs.md``. Met.
   * - L7
     - Nothing measured the conversion gain.
     - Budget unmeasured
     - ``convgain``: static trips at pix 0.7 and 1.7 V on a 0.05 mV staircase, the gain from
       their difference (``benches/staircase.py``, with tests of its arithmetic).
     - ``conversion_gain`` at every corner (+-0.1 %): met, +0.000 %, +0.005 % and +0.010 % at tt, ss_cold and ff_hot.
   * - L8
     - The ``loops`` bench's loads differed from the extraction.
     - Binding row unreliable
     - Every core net that the bench does not drive loaded with its extracted total (cmc
       14.5 fF, the sense devices' sources 4.9 to 6.5 fF).
     - ``make wireloads`` (in ``make test``) checks every load in ``benches/loops.sp`` within
       20 % of the extracted net's total; met.
   * - L9
     - No bench applied a negative pixel offset.
     - Binding row could pass falsely
     - The trip bench's fourth conversion carries -50 mV; ``shift50_mv`` is the larger of the
       two shifts in magnitude.
     - ``fpn_shift_tt``, ``fpn_shift_mc``: met, ``fpn_shift_tt`` +0.30 mV (+0.30 mV for +50 mV, -0.20 mV for -50 mV, on 0.1 mV steps), ``fpn_shift_mc`` -1.37 to +1.28 mV.
   * - M1
     - Every fix of the latch reset that kept 1.8 V switches needed vcm2 near 0.6 V, which
       breaks the latch input window.
     - Binding rows at risk
     - vcm2 near 1 V; g5v0d10v5 switches on an AVDD phase; the test judges the inputs'
       difference 1 ns before phi_az falls.
     - ``latch_input_reset`` (L5); ``decide``'s decision time 2.0 to 5.6 ns (limit 8 ns); ``column``'s latch
       input extremes 0.47 to 1.23 V (limits 0.2 V and DVDD - 0.2 V). Met.
   * - M2
     - The drawn latch's offset is in no budget.
     - Budget missing
     - Latch layout budgets and the latch's own offset row at ff_hot, with the drawn latch.
     - Not built: the latch is not drawn yet and runs from its schematic in every row. Open,
       in ``signoff/pending``.
   * - M3
     - The coupling report's per-net limits allowed more than the new total.
     - Check could pass falsely
     - Per-net limits derived from the sum, the fringe difference inside the sum, a shielded
       compensating stub where matching could not reach (pix onto inbp).
     - The report's tests (``test_diagnostic_limits_follow_the_sum``); its sum against
       ``decide`` (L2). Met; the output wiring (15.6 fF against 10 fF) is a diagnostic that
       moves no trip and stands in ``signoff/pending`` with the report's reason.
   * - M4
     - A 65 % fixed load share alone failed the new common-mode row.
     - Binding row at risk
     - A replica bias for the fixed loads, the loop gain kept, ``loops`` rerun with the
       extracted loads.
     - ``output_common_mode`` (L4), ``cmfb_stability``. Met.
   * - M5
     - The CI time budget could not hold with mismatch at three corners in CI.
     - CI over its limit
     - The mismatch records stay in ``make mc`` and ``make mc_corners``.
     - CI wall time in the README: 2244 s (37.4 min) on 8 cores, over the 30-minute aim;
       the model bench's 13 runs of 7 to 8 minutes and the 31 trip runs take most of it. A
       second run on ``afd02d0`` took 2490 s with the same figures. Open against the aim.
