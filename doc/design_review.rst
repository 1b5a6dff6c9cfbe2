Design review
=============

The plan was reviewed by reading before any circuit existed (D1 to D10), a second time before
the first circuit (R1, R2), and once more after the first circuit, before the layout and the
model (E1 to E5). Every case below names the run that covers it and where it stands. Figures
are from ``signoff run`` on the configurations in ``signoff/`` unless a row names another
run; each says whether it comes from the schematic or the extracted core.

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
     - ``column`` at ten levels and two offsets, and its ``conversion_gain``. Met.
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
       breakdown over 10 seeds on the extracted core (``make model``, ``doc/datasheet.md``):
       capacitor ratio 0.55 mV, injection 0.22 mV, latch over gain 0.21 mV, pairs and tails
       0.00 mV (stored by auto-zero), root sum 0.63 mV.
   * - D6
     - Latch inputs leave their window while the preamp is saturated.
     - Binding rows missed
     - Coupling ratio and vcm2 chosen for the window; long reset switches.
     - ``column`` prints the latch inputs' extremes. ``make outofrange`` (pix 0.6 and 1.8 V)
       and ``make column1024`` keep the inputs at least 0.34 V from either rail; schematic,
       ``doc/column_runs.md``.
   * - D7
     - Each pair works at large signal under pixel offset, so a gm-at-balance model fails.
     - Model row missed
     - Pairs with a wide linear range; the model will use large-signal transfers.
     - ``fpn_shift_mc``; ``model_agreement`` and ``model_agreement_mc`` (``model``, DC
       transfers of each pair at each conversion's gates): met, -0.03 to +0.01 mV at the
       corners and -0.10 to +0.06 mV over 10 seeds. The large-signal remainder is 0.3 to
       0.5 mV of the 100 mV shift in three of the seeds.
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
       its tests; the extracted ``trip`` and ``column`` rows. prst's budgets and the
       systematic total (0.85 mV) are met; four other budgets miss and stand in
       ``signoff/pending``. The extracted column trips 0.1 to 0.7 mV late, so 23 of its 38
       runs latch one code high, inside the rows' +-1 LSB.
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
     - ``gain`` prints ``tau_ns``: 44.9, 48.7 and 39.4 ns extracted at tt, ss_cold and ff_hot.
       The one run with the kit's libs.tech/ngspice resistor model is in
       ``doc/failures.md``; ``decide`` at every corner.
   * - E4
     - A ring of full dummy units does not fit the strip.
     - Layout rule broken
     - A 2 x 4 array with narrow capm dummy strips.
     - DRC of the drawn core (``signoff run signoff/core.toml``), clean; the strip is 48.4 by
       196.3 um.
   * - E5
     - ngspice's default gmin drifts the held plate by +3 mV over a 1024-step hold.
     - Run would judge the simulator
     - Long holds run with gmin = 1e-15.
     - ``make column1024`` (``doc/column_runs.md``), schematic at ff_hot: at gmin 1e-15 the
       full conversion trips 0.10 mV from the 32-step window (limit 0.2 mV), once ngspice's
       reltol is 1e-6 as well; at the default gmin the held plate drifts +3.2 mV.
