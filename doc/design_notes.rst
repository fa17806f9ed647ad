Design notes
============

Each entry is a design failure met while building Jonspan, with its cause and the fix, or the reason it
stands. Every figure names the run that produced it (bench and corner) and whether it came from the model
or the transistors.

Loop closure at tt
------------------

The loop was closed at tt on behavioural blocks first (benches/models/behavioural_blocks.sp: an XSPICE
tri-state PFD with a 30 ps reset delay, a pump of ideal switched currents, a bias of ideal taps, a clamp of
one switch), with the behavioural ring and dividers of the settling run, and then the transistor blocks
were swapped in. ``python3 -m benches.swaps`` repeats the sequence.

Every run below is at tt, N = 16, with the behavioural ring and dividers fitted to the ring bench's
band 2 (the band that the bracket rule chose from transistor counts, lock at vtune = 0.290 V), trim at its
reset value 8, vtune preset at the lock point and fb starting 40 ps late (swaps runs, loop bench at tt).

.. list-table::
   :header-rows: 1

   * - Blocks on transistors
     - Outcome
     - Static phase error
     - CPU
   * - none (all behavioural)
     - locked
     - 0.20 ps
     - 45 s
   * - PFD
     - locked
     - 0.39 ps
     - 60 s
   * - PFD, pump, bias
     - locked
     - 4.99 ps
     - 118 s
   * - PFD, pump, bias, clamp
     - locked
     - 4.99 ps
     - 170 s
   * - whole IP, ten reference cycles started in lock with ref 20 ps ahead
     - 16 ring cycles in every fb period, up pulses 360 ps against down 302 ps, vtune 0.2887 to 0.2885 V
       (right count and sign), 0.560 mW
     - not measured (ten cycles only)
     - 587 s

Whole transistor loop (make loop-full)
   The whole transistor IP at tt from the settling run's start (band 2, trim 8, vtune preset, fb 40 ps
   late, 60 reference cycles, 2 ps step) was run once. The first attempt was stopped by a 1800 s limit in
   the project's own ngspice runner after 1899 s of CPU, before the 240 ns run ended, so it gave no
   outcome. That limit was removed, because runs are limited by their length and not by time.
   The second attempt, without that limit, locked: 16 ring cycles in every fb period, 5.10 ps of static
   phase error over the last ten reference cycles (5.09 ps in the settling run at tt) and 0.560 mW, in
   2670 s of CPU (make loop-full, tt, transistors).

Swapping in the pump and bias moved the static phase error from 0.4 to 5.0 ps. Their up and down currents
match within 0.11% at code 8 (pump bench, tt), which accounts for far less, so the offset must come from
the pump's switching (charge injection, and the dummy node's settling after each pulse). We have not
separated the two by a run.

First settling run too slow
   The first settling run of transistor PFD, pump, bias and clamp with a 1 ps step and 100 reference
   cycles took 1052 s of CPU (trial run at tt with the first-pass filter). A 4 ps step and 60 cycles took
   165 s and gave 5.4 ps of static phase error against 6.3 ps, with the same lock decision, so the
   settling run uses them. The behavioural detector needs the 1 ps step (it stopped on "timestep too
   small" at 4 ps).

No operating point for the whole IP
   The first transistor run stopped at its operating point, because the dividers' dynamic nodes have none
   (loop bench, tt). The transistor run now starts every node at 0 V but the filter's, which are preset,
   and ramps the supply over 1 ns. The codes are tied to the rails through 1 kOhm so that they follow it.

Ring 2.3% slow in the core
   At the lock voltage fitted on the ring bench, the whole IP's ring ran 2.3% slow (4.094 ns fb period,
   loop bench transistor run, tt). jonspan_core added a wire load to every net between blocks, on top of
   the one that each block already puts on its own outputs, so the ring's phase nodes carried two. The
   core now adds none. The rest of the gap (0.2%) is corrected by one free run that moves the preset
   vtune by the measured period error over KVCO.

Reference aligned to a start-up edge
   The first transistor run aligned ref to the second fb edge of the free run, which came from the
   counter's start-up at 0.95 ns, so the detector was enabled before the supply had ramped and saw fb
   early. The down current then won (9.3 ns of down pulses against 0.8 ns of up, vtune rose 17 mV) and
   the count check failed on the start-up edges (loop bench, tt). ref is now aligned to the free run's
   second-to-last fb edge, at least 2 ns after the ramp.


Ring and lane buffers
---------------------

Header too strong, KVCO uneven
   With 8 fixed lvt and 24 tuned slvt header fins, the fine range was 7.7% and the local KVCO grew 2.8:1
   from vtune = 0.15 to 0.35 V (ring bench, tt, bands 0 and 8, transistors). The tuned fingers sat in
   triode with about 0.1 V across them, where their gain follows Vds, so the slope rose with vtune. A weak
   header (2 fixed lvt and 3 tuned slvt fins) keeps the ring current-limited near 0.45 to 0.55 V with the
   tuned fingers near saturation, and gives 25% of fine range with a KVCO ratio of 1.22 at tt.

Bleeder on the ring supply
   A resistor from the ring's supply to vss, meant to swamp the header's conductance, raised the KVCO
   ratio to 5 or 6 (ring bench, tt, band 8, tuned-only header of 32 to 48 fins). It was dropped.

Slow lvt ring devices
   lvt ring inverters were slow and their frequency curved steeply just above threshold at the lowered
   supply. slvt devices give a nearly linear frequency against ring supply from 0.4 to 0.7 V.

Latched ring
   With 4-fin cross-coupled pairs against 9-fin main inverters, the state with both nodes of each pair
   equal and the pairs alternating stood for 5 ns at tt (ring bench start-up run, band 8, vmid,
   transistors). With 5 fins it splits after 1.7 ns at tt and 3.3 ns at ss. The only seed in simulation
   is rounding, because the ring is exactly symmetric, so the start-up window of the bench opens at 5 ns.
   6 and 7 fins split sooner but slow the ring by 3 to 6%, which the ss top of band 0 cannot spare.

Lane buffer trip point
   The ring swings only to its lowered supply (about 0.36 V at 4 GHz, tt). An lvt first stage trips near
   the top of that swing, which gives 50 ps of delay and a lane duty cycle of 32% (ring bench deck, tt,
   band 3, transistors). An slvt first stage gave 39% but loaded the ring enough at ss to lose the 4.0 GHz
   top of band 0 (4.08 to 3.95 GHz). The lvt stage was kept and the duty cycle stands.

Divider load on the ring
   The ring bench first loaded out4 with 1 fF for the dividers. In the whole transistor IP, the ring at
   the fitted lock voltage then ran 2.3% slow (loop bench transistor run, tt, band 2), because the
   prescaler's and div8's clock gates (29 fins) load out4 more. The bench now loads every out4 with MOS
   gates of the same fins, as jonspan_core's dummy loads do.

Pump, detector, bias and clamp
------------------------------

Starved dummy buffer
   With its tail at 24 fins (about 20 uA), the unity-gain buffer could not take a whole 40 uA steered
   current, and the dummy node ran to 0.49 V or 0.036 V (pump bench, tt, transistors). The tail was raised
   to 120 fins (about 95 uA), the input pair to 64 slvt fins and the mirror load to 32 fins. The dummy
   node now stays within 40 mV of vcp with a whole current steered into it and within 3 mV when idle.

Long reset pulse
   Two minimum inverters between the both-set NAND and the reset NAND gave 43 ps pulses at coincident
   edges (pump bench, tt). Without them the reset loop gives 32.6 ps.

Sink compliance at ss
   The three-high n stack keeps the up current within 1.5% over vcp = 0.15 to 0.35 V at tt, but at ss it
   falls by 4.0% at vcp = 0.15 V (pump bench, ss, transistors), against the 3% that the plan gives. Not
   redesigned yet.

Pump current under mismatch
   With 15 mV sigma on a two-fin device, the mean of the up and down currents at code 8 moves with 17.9%
   sigma at tt (worst of 16 seeds 37%) and 12.4% at ss (pump mismatch run, bias and charge_pump, 16 seeds,
   transistors), against the 0.5% that the loop gain budget allows the mirror. Every mirror from iref to
   Icp runs in deep subthreshold, where 5 mV on the sink devices moves the up current by 15%. This stands
   open. The mirrors must move to strong inversion with stacked, degenerated devices, or the trim must
   measure Icp·KVCO itself (for example from a charge step into the filter).

Slow clamp settling
   The clamp charges C1 and C2 from an unbuffered ladder tap (about 56 to 60 kOhm at ss) through its pass
   gates, so the time constant is 270 to 430 ns rather than the 86 ns of R2·C2. vtune is 45 to 51 mV off
   at the 260 ns wait that the plan's calibration allows, and the mean over the next 256-cycle count is 13
   to 18 mV off (clamp settling run, ss, bias, tune_clamp and the first-cut filter, transistors). The count
   mean is within 1 mV after 384 reference cycles at ss, 243 at tt and 135 at ff. This stands open until
   the logic is written: either the wait grows to 384 cycles, at the cost of the lock time, or the taps get
   a buffer and C2 a precharge switch.

Dividers
--------

No DC operating point
   The TSPC dynamic nodes float while the clock is static, so ngspice finds no operating point for the
   dividers (divider bench, tt). The divider bench starts from the all-zero state with uic, and the loop
   bench's transistor run starts the whole IP from a supply ramp with uic, the filter preset.

Counter lock-up states
   A plain programmable Johnson counter had a 2-state loop at P = 6 and an 8-state loop with two fb edges
   a period at P = 8 (found by enumerating the 16 states, no simulation). The third flop's input became
   j3 <- j2 and (j3 or j1), after which every state reaches the count for every P.

Divider bench CPU time
   14 counter runs and 2 div8 runs at 1 ps steps took 470 s at tt and 516 s at ss, over the 5 minutes
   aimed at (about 8 us per device and Newton iteration, 2.6 iterations a step). 2 ps steps gave the same
   counts in 285 s.

Ring-clocked divider runs
   The rows div8_fastest and feedback_fastest were first run from a 7 GHz pulse source. They are now
   clocked by the ring itself in band 0 at vtune = 0.15 V, through the lane buffers, with one counter on
   each out4 (N = 16 with the prescaler and div8 on ph0, N = 10 to 15 on ph1 to ph6) so that all seven N
   share one ring run. With a 2 ps step the counts matched those at 1 ps (5.663 against 5.660 GHz, divider
   bench, tt) in 317 s of CPU against 561 s, so the bench uses 2 ps.

Loop and benches across corners
-------------------------------

Settling run stopped at ff
   The settling run at ff stopped with "timestep too small" at node iref 6.05 ns into the run, as the
   first up pulse began (loop bench, ff, first sign-off run). With the maximum step at 2 ps instead of 4 ps
   it runs to the end, and so does 1 ps; method=gear, rshunt and a 1 pF capacitor on iref did not help.

Runs too short with doubled wire loads
   Doubled wire loads slow the ring by about 20% (band 0 at vtune = 0.15 V: 5.66 to 4.67 GHz at tt,
   divider bench), and the ring runs were sized from the wire_scale = 1 estimate, so they ended after three
   edges (ring, model, spur, phases and loop benches at tt and ff with wire_scale = 2, first sign-off run).
   The run length now follows wire_scale.

No operating point in a latched start under mismatch
   At ff, seed 3, the ring held in its latched state by .ic had no operating point (phases bench, ff). That
   start-up run now starts from the latched nodes with every other node at 0 V (uic), and the bench says
   so in its log. The spacing run of seed 4 at ff then also found no operating point (trouble at the
   ring's own supply node), so the phases bench has no value at ff. This stands open.

Trim range too small for ss
   At ss the band that holds 4.0 GHz is band 0 at vtune = 0.174 V, where |KVCO| is 3.35 GHz/V against
   5.69 GHz/V at tt, so Icp·KVCO/N needs 1.7 times the current and the trim's top code gives 1.21 (loop
   bench and model bench, ss, transistors). The model bench's loop gain error is 28% at ss against 10%.
   Not redesigned yet. The trim's range must grow (geometric steps of 4% over 16 codes give 1.8:1 at most,
   so the reset code must move or the steps grow), or the ring's KVCO must spread less over corners.

Model against the settling run at ss
   At ss the event-driven model and the settling run differ by 48% of the settling run's peak (loop bench,
   ss), against 11.8% at tt. The settling run at ss ends with 13.7 ps of static phase error, which builds
   up during the step response, while the model has no pump offset or leakage. The model must take the
   pump's net charge per cycle from a pump run at the same corner.

Spur bench without the ring
   The spur bench first fell back to a fixed KVCO and header capacitance when no band of the ring reached
   4.0 GHz. That figure would not have been the ring's, so the bench now fails instead.
