Design review
=============

The plan was reviewed before design work started, by reading it against the
specification and working concrete cases through it, and a second review of
the plan added two cases (R1 and R2 below). Each row gives the failing case,
its severity, the fix that is in the design now and the test or run that
covers it. Where a part is not built yet, the row names the step that brings
it, and the part stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A resistively loaded preamp with at most 0.25 V across each load gains
       only about 3.7 at typical and 3.3 at the fast corner.
     - serious
     - PMOS bleed sources carry 110 uA of the 150 uA in each load branch, so
       the rppd loads of about 5 kohm drop about 0.25 V. The front end gains
       3.7 at typical, below the 5.5 the plan assumed, so the noise row is
       still open.
     - The noise bench prints ``front_end_gain`` at every corner.
   * - DR2
     - Noise at the fast corner exceeds 0.35 mV once the follower sources,
       switches and the DAC's kT/C are counted.
     - serious
     - Every group is counted: followers with their sources, switches,
       preamp with bleeds, auxiliary pair, DAC, latch load, and the latch
       itself over the front-end gain.
     - The noise bench prints each part (``part_*_mv``) at every corner.
   * - DR3
     - A 40 uA auxiliary tail cannot reach +/-25 mV of trim range.
     - serious
     - Auxiliary tail of 100 uA at the main pair's current density (gm ratio
       1/2); DAC full scale about 54 mV.
     - The trim bench (all 255 codes, four mismatch samples a corner).
   * - DR4
     - Votes taken while the DAC bias settles after power-up set a wrong
       sign or keep wrong bits.
     - serious
     - CLK stays still and reset stays asserted until the bias lines are
       within 0.1 %. The DAC gate line carries about 42 pF, so this takes
       about 10 us, and the chain bench starts the clock at 12 us.
     - The chain bench prints ``bias_settle_us`` and fails when the bias has
       not held still for 1 us before the clock starts.
   * - DR5
     - At the slow corner the follower leaves its current source too little
       headroom and its gain falls.
     - moderate
     - Follower W/L 40/0.2 with its n-well on its source; output 0.85 V at
       the slow corner.
     - Operating point at slow and fast recorded in the follower note;
       trim rows at the slow corner.
   * - DR6
     - A residual offset, model error or drift printed with its sign fails a
       lone maximum in about half the samples.
     - serious
     - Figures under a lone maximum are magnitudes: the worse of the up and
       down ramps, the larger drift.
     - ``tests/test_measure.py`` checks each such figure in both signs and
       both orders.
   * - DR7
     - Crossed auxiliary inputs escape a model row that compares step
       magnitudes.
     - moderate
     - The trim bench prints the signed slope ``slope_mv`` of null input
       against signed code.
     - The model row and the planted fault come with the model.
   * - DR8
     - Units built with ``m=`` share one width error, so the binary weights
       go non-monotonic in a few percent of samples.
     - moderate
     - One instance per unit device, each unit two W/L 2/10 devices in
       series.
     - ``trim_step`` with four mismatch samples at each corner; the trim
       bench also prints ``nonmonotonic``.
   * - DR9
     - 120 fF on the DAC outputs is too noisy, and more capacitance settles
       too slowly for the discarded votes.
     - moderate
     - 2.5 kohm with 600 fF (1.6 ns), three discarded votes, 155 cycles.
     - ``cal_cycles`` at every corner; the noise bench's DAC part.
   * - DR10
     - The benches need more CPU time than CI has.
     - moderate
     - Untrimmed offset by bisection, drift by a trim search, CLK still
       while the bias settles, DAC with 350 instead of 568 devices.
     - The README's CPU table and the CI run time.
   * - R1
     - After a +300 mV cycle the next cycle at -1.17 mV is decided wrong,
       because the overload leaves memory in the front end.
     - serious
     - Neutralizing devices cancel the auxiliary pair's overlap capacitance,
       and the preamp outputs are shorted for about 0.7 ns after each
       falling clock edge. At typical the overload had kicked DACP - DACN
       by 6.6 mV; it now moves 0.8 mV.
     - The chain bench applies +300 mV then -1.17 mV, and -300 mV then
       +1.17 mV, twice each, and counts them in ``wrong_decisions`` at every
       corner (``recovery_wrong`` shows them alone).
   * - R2
     - With noise in the votes the search can end one code short, leaving
       the residual offset above 0.5 mV, and a noiseless transient never
       shows it.
     - serious
     - A half-unit DAC sink joins the active bus when CAL falls, which
       centres the residual within half a step.
     - The chain bench's residual offset shows the centring. The noisy
       sweep on the model comes with the model.
