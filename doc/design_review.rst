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
     - circuits/bias.sp is built that way. The model bench prints Icp at codes 0, 8 and 15 at each corner.
       Row loop_gain_trim is met at tt and ff and missed at ss (28%, model bench, model), because the ring's
       KVCO at ss (3.35 GHz/V, loop bench, transistors) lies outside the trim's range; see signoff/pending.
   * - R2
     - serious
     - The tuned header passes its threshold inside the vtune window, so the local KVCO at the lock point is
       0.15 to 2.3 times the chord that a two-point trim measures. Margin falls to 38° and the bandwidth rises
       to 16 MHz at ss.
     - The tuned device stays in strong inversion over vlo to vhi with fixed fingers beside it (local KVCO
       within 1.25:1), and the trim fits a parabola to the counts at vlo, vmid and vhi and takes its slope at
       the lock count.
     - Ring bench figure kvco_ratio (1.22, 1.08 and 1.45 at tt, ss and ff, transistors: ff misses 1.25). The parabola
       and trim choice are jonspan/calibration.py with tests, used by the loop and model benches. Rows
       bandwidth_low, bandwidth_high and phase_margin are met at every corner; loop_gain_trim as in R1.
   * - R3
     - serious
     - A band kept because its vmid count lies nearest the target can miss it when the tuning is skewed
       about vmid (ss, N = 14, 4% below), so vtune rails with cal_fail clear, and 4.0 GHz at ss can raise a
       false cal_fail.
     - After the binary search the counts at vlo and vhi must bracket the target with 1% margin, or the band
       steps toward it and is counted again. cal_fail only when no band brackets it.
     - jonspan/calibration.py choose_band with tests (bracket, unreachable reference), used by the loop
       bench on transistor counts, and the model bench keeps every band that brackets each N. Logic bench
       and row calibration_fail: pending (RTL not built).
   * - R4
     - serious
     - Counting at vlo and pull-in drive the ring past 4.2 GHz, and a swallowed pulse looks like a slow
       oscillator that latches the loop at the rail.
     - Every divider counts correctly up to the ring's highest frequency at its corner.
     - Rows div8_fastest and feedback_fastest on the divider bench, clocked by the ring in band 0 at vtune =
       0.15 V through the lane buffer (5.66, 4.08 and 7.71 GHz at tt, ss and ff, divider bench, transistors): met.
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
       phase_spacing is missed: 10.0 ps at tt and 18.8 ps at ss (phases bench, transistors), with ring-only and
       buffer-only figures printed beside it; see signoff/pending.
   * - R7
     - serious
     - Ideal bank capacitors grow 20% at ss while the ring's device capacitance does not, so a 10% step at
       tt becomes 12%, and a 13% fine range leaves 0.9% of overlap.
     - Fine range at least 1.03 times the largest band step at ss (15.5% or more), or MOS bank capacitors.
     - Rows band_overlap and band_overlap_wire2 on the ring bench (smallest 6.1% at ss, transistors): met.
       The fine range is 17.6% at ss (ring bench, transistors).
   * - R8
     - moderate
     - At N = 10 a 256-cycle count of single div8 edges is 320, so two counts of error are 4.8% of a 13% fine
       range, and a binary trim steps 11% at its bottom code.
     - Both div8 edges are counted, trim steps are geometric and at most 4%.
     - Count arithmetic in jonspan/calibration.py (tests). The pump's trim steps are at most 3.8% (pump
       bench, tt, transistors). Row trim_window: pending (RTL not built).
   * - R9
     - moderate
     - Each clamp move charges C2 through R2 (86 ns at ss), so a count 8 cycles later reads KVCO about 7% low.
     - The count waits three time constants at ss (the clamp reaches only vcp, so C2 is not precharged).
     - The clamp settling run (benches/clamp_settling.py, outside CI) shows the wait is far too short
       (second review, S5); pending entry clamp_settling.

Second review
-------------

A second reading of the plan, with no simulation, raised five more cases. Each was run on the shortest
bench that shows it, where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, status
   * - S1
     - serious
     - Eight inverters in the loop make the state with both nodes of each pair equal and the pairs
       alternating self-consistent, and only the cross-coupled inverters oppose it. A ring that starts
       there never oscillates, div8 stops and calibration fails. Held: with 4-fin cross-coupled pairs the
       latched state stood for 5 ns at tt.
     - Cross-coupled pairs of 5 fins against 9-fin main inverters. The ring bench starts the ring from rest
       with a supply ramp and from both latched states at every corner, prints startup_ok and fails when a
       start fails.
     - Ring bench at every corner: it exits non-zero when a start fails, so its rows fail. The start over
       16 mismatch seeds is printed by the phases bench (startup_mismatch_ok = 1 at tt and ss).
   * - S2
     - serious
     - Writing N after calibration leaves the band chosen for the old N, so the ring cannot reach the new
       target, vtune rails and lol stays set; a write during the search mixes band bits of two targets.
     - Any write to N restarts the sequence from its Reset step, with the PFD held in reset and locked
       cleared. The logic bench writes N during calibration and after lock.
     - Not built yet: the rule stands in the pending entries pll_ctrl and logic_bench.
   * - S3
     - serious
     - The trim measures KVCO but not Icp, so any mirror error goes straight into Icp·KVCO/N, and the budget
       gives the mirror 0.5%. Held, and worse than estimated: the pump current at code 8 moves with 17.9%
       sigma at tt and 12.4% at ss (pump mismatch run, 16 seeds, transistors), because every mirror from
       iref to Icp runs in deep subthreshold.
     - Still open. The mirrors must move to strong inversion with stacked, degenerated devices and the
       model must take the extreme currents of the seeds, or the trim must measure Icp·KVCO itself.
     - benches/pump_mismatch.py (run outside CI); pending entry pump_mismatch_budget.
   * - S4
     - moderate
     - The parabola through the three counts weights count errors by up to 1.7 where the target lies near
       the bracket's edge, and the chosen band may have no vmid count after the search.
     - The model takes both integer values of every count for every band that the bracket can keep, so
       the row loop_gain_trim carries the parabola's weighting. The fix in the logic (slope from vlo and
       vhi with a fixed correction) waits for the RTL.
     - Model bench row loop_gain_trim (9.6% at tt, model bench, model, near its 10%); pending entry trim_count_error.
   * - S5
     - serious
     - The clamp charges C1 and C2 from an unbuffered ladder tap, so it settles far slower than the logic's
       65-cycle wait. Held: the count mean is 13 to 18 mV off after 260 ns at ss, and 384 cycles are needed
       (clamp settling run, ss, transistors).
     - Still open: a longer wait in the logic, or a buffer on the taps with a precharge switch on C2.
     - benches/clamp_settling.py (run outside CI); pending entry clamp_settling.
