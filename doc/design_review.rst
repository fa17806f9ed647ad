Design review
=============

The plan was reviewed before any design work by reading and calculation against the specification and its
locked limits. Each finding below changed the plan. The last column names the test or run that covers it,
and says "pending" where that part is not built yet; every pending item is also a row of signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, status
   * - R1
     - serious
     - A pump current from a resistor-referenced mirror moves with R (33 uA at ss, 50 uA at ff for 40 uA),
       and a clamp span taken from vdd reads KVCO 5% off at ss and ff, while the trim sees only KVCO.
       Icp·KVCO/N then lands 12% to 37% off target.
     - The bias block mirrors the receiver's iref, and the clamp ladder spans the receiver's vref. Both are
       IP inputs and corner parameters.
     - circuits/bias.sp is built that way. Row loop_gain_trim and the model bench's Icp at codes 0, 8 and 15:
       pending (model bench not built).
   * - R2
     - serious
     - The tuned header passes its threshold inside the vtune window, so the local KVCO at the lock point is
       0.15 to 2.3 times the chord that a two-point trim measures. Margin falls to 38° and the bandwidth rises
       to 16 MHz at ss.
     - The tuned device stays in strong inversion over vlo to vhi with fixed fingers beside it (local KVCO
       within 1.25:1), and the trim fits a parabola to the counts at vlo, vmid and vhi and takes its slope at
       the lock count.
     - Ring bench figure kvco_ratio; the parabola and trim choice are jonspan/calibration.py with tests in
       tests/test_calibration.py, used by the loop bench. Rows bandwidth_low, bandwidth_high, phase_margin
       and loop_gain_trim: pending (model bench not built).
   * - R3
     - serious
     - A band kept because its vmid count lies nearest the target can miss it when the tuning is skewed
       about vmid (ss, N = 14, 4% below), so vtune rails with cal_fail clear, and 4.0 GHz at ss can raise a
       false cal_fail.
     - After the binary search the counts at vlo and vhi must bracket the target with 1% margin, or the band
       steps toward it and is counted again. cal_fail only when no band brackets it.
     - jonspan/calibration.py choose_band with tests (bracket, unreachable reference), used by the loop
       bench on transistor counts. Logic bench and row calibration_fail: pending (RTL not built).
   * - R4
     - serious
     - Counting at vlo and pull-in drive the ring past 4.2 GHz, and a swallowed pulse looks like a slow
       oscillator that latches the loop at the rail.
     - Every divider counts correctly up to the ring's highest frequency at its corner.
     - Rows div8_fastest and feedback_fastest on the divider bench, clocked by the ring: see signoff/pending.
   * - R5
     - serious
     - A whole transistor loop at 4 GHz costs about 60 minutes a corner, and the doubled-wire rows make six
       of them.
     - The loop bench uses a settling run with a behavioural ring and dividers fitted at the corner, and ten
       reference cycles of the whole transistor IP started in lock. The whole loop is a make target.
     - Loop bench CPU times in the CI log and README; make loop-full recorded in doc/design_notes.rst.
   * - R6
     - serious
     - A two-fin first buffer stage gives 1.9 ps sigma per spacing, so the worst of 16 seeds and 8 spacings
       is about 6 ps against 3 ps.
     - Sigma of one spacing at most 1 ps, first buffer stage of at least 16 fins a device, its load carried
       into the ring's range, power and KVCO.
     - circuits/lane_buffer.sp is built that way and the ring bench loads the ring with it. Row
       phase_spacing: pending (phases bench not built).
   * - R7
     - serious
     - Ideal bank capacitors grow 20% at ss while the ring's device capacitance does not, so a 10% step at
       tt becomes 12%, and a 13% fine range leaves 0.9% of overlap.
     - Fine range at least 1.03 times the largest band step at ss (15.5% or more), or MOS bank capacitors.
     - Rows band_overlap and band_overlap_wire2 on the ring bench.
   * - R8
     - moderate
     - At N = 10 a 256-cycle count of single div8 edges is 320, so two counts of error are 4.8% of a 13% fine
       range, and a binary trim steps 11% at its bottom code.
     - Both div8 edges are counted, trim steps are geometric and at most 4%.
     - Count arithmetic in jonspan/calibration.py (tests). Row trim_window: pending (RTL not built).
   * - R9
     - moderate
     - Each clamp move charges C2 through R2 (86 ns at ss), so a count 8 cycles later reads KVCO about 7% low.
     - The count waits three time constants at ss (the clamp reaches only vcp, so C2 is not precharged).
     - Clamp settling time in the model bench: pending (model bench not built).
