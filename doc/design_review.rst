Design review
=============

The plan was reviewed twice by reading, before any circuit existed. The first review's
findings (D1 to D10) are folded into the plan and tracked in ``docs/review.md``. The second
review gave the two cases below. Both held for the plan, and both were shown in simulation
before the fix.

.. list-table::
   :header-rows: 1

   * - Case
     - Severity
     - Fix
     - Covered by
   * - R1. At 50 mV of pixel offset, pair B's active gate sits 22 mV off balance during
       S1, so the preamp output is driven far from its trip condition when the reset plate
       is released. The drain swing then returns through the gate-drain capacitance onto a
       gate whose capacitance has changed. In the core bench without a fix the trip moved
       by 5.3 mV at 50 mV, and at 100 mV it left the window.
     - Binding row missed (limit 0.5 mV).
     - A transmission gate shorts the outputs from the end of phi1 until S2 closes, so the
       reset plate is released with the outputs at their trip condition. Input cascodes
       keep the drain swing off the gates. The shift is 0.05 mV at tt.
     - ``fpn_shift_tt``, ``fpn_shift_mc``, ``fpn100_shift_stretch``
   * - R2. The trip bench ran at pix 1.2 V, a 0.5 V signal, where the capacitor-ratio
       error is half of its value at pix 0.7 V.
     - Binding row could pass while the worst columns miss it.
     - The trip bench runs at pix 0.7 V (a 1.0 V signal), for the mismatch rows too.
     - ``trip_sigma``, ``fpn_shift_mc``
