Design review
=============

The plan was read against the specification before any circuit existed, and again later from the specification and
the plan alone. Each finding below is a failing case worked through the plan, with the change made and the test or
run that covers it. A run marked "not run yet" is on the pending list of the sign-off configuration.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - A pulse that shorts a stage's true and complement nodes acts alike at both crossings, so the ring locks in
       either of two states half a ring period apart; in the second the divided edge sits 625 ps from the detector
       clock and the decisions never change sign.
     - high
     - The aligner samples the divider's raw tap at pulse 1 (pol); the logic sets div_invert = not pol, so the divider
       always counts the same crossing.
     - Loop bench at tt on the first-cut blocks, settling runs: from the quarter-period start lock in 81 cycles, and
       from the wrong-polarity lock point (``make loop-wrong``) lock in 95 cycles with div_invert set to 1 by pol,
       each held 100 cycles. With the 6 um injection switches the transistor run at ss set div_invert to 0 and
       counted the other crossing, the failing case itself, because the pol sample was timed by gate delay from
       pulse 1 and reached the next tap edge; the aligner now clocks pol from replica B's trigger, one ring stage
       later at every corner (doc/notes/loop-polarity-ss.md). Sign-off run's transistor runs of this release:
       div_invert 1, 1 and 0 at tt, ss and ff, each counting the crossing the detector clock is set for, 11 to 16 ps
       from it after the trim search. Logic unit test of pol to div_invert for both values. The settling run at ss
       on the earlier logic counted the wrong crossing from its 1% preset; the sign-off run's settling run of this
       release, on the model's ring, counted the right one at tt, ss and ff (DR35). Not run at
       N = 6, 7.
   * - DR2
     - div_align leaves a logic flip-flop 0.5 to 1.8 ns after the reference edge, more than a ring period, so the
       restart cycle, and with it the divided edge, depends on the corner.
     - high
     - The logic arms div_align a reference cycle ahead; the aligner retimes it on pulse 1's trigger and the divider
       samples it on its own clock half a ring period later.
     - ``make dr2``: the transistor run at tt at zero detuning with div_align delayed by 0.3, 1.0 and 2.0 ns. All
       three gave the same ten decisions after the restart (1111111111), so the restart cycle does not follow the
       logic delay. The decisions do not alternate, because the detector's zero sits 174 ps from the divided edge at
       trim 8 (doc/notes/detector-zero-offset.md); that miss is listed. The sweep at ss and ff in 50 ps steps is not
       run yet.
   * - DR3
     - The tuning range ignores the MIM corner and leaves no guard at the top band, so ff with low capacitance misses
       600 MHz and ss needs a fine code inside the lock guard.
     - high
     - Transistor speed and MIM corner are budgeted apart; cal_fail is raised when the fine search ends inside the
       guard with no band left.
     - The osc bench at every corner prints fmin and fmax (band_low and band_high met at tt, ss and ff). The logic
       bench's unreachable-target and guard cases expect cal_fail with injection off, and pass.
   * - DR4
     - Binary band steps of 7 to 8.5% near the fast end exceed what a 22% fine range can carry through the
       temperature ramp.
     - high
     - Five band bits and a fine DAC with at least 26% span and an LSB of at most 0.06%. Nine bits could not give
       both over the corners, so the DAC and the integrator are ten bits wide (doc/notes/fine-span-corners.md).
     - The osc bench prints the fine span and LSB (own rows fine_span and fine_lsb): 29.6, 27.6 and 32.4% with LSBs
       of 0.031, 0.029 and 0.034% at tt, ss and ff, met. The model's ramps at N = 6, 7, 8 held lock with 0.084, 0.365
       and 0.083% of detuning at tt, ss and ff, with the pull fitted from single edges (model bench, outside CI,
       listed).
   * - DR5
     - Replicas fed from a scaled copy of the DAC current switch twice a reference period, so their rail and delay
       depend on N and the detector zero moves.
     - high
     - Replicas run on a follower copy of the ring's virtual supply.
     - The inject bench prints replicas A and B against a ring stage at N = 6, 7 and 8 (run outside CI, schematic):
       with the drives set for the falling edge, 15.7, 35.9 and 19.1 ps off at the worst N at tt, ss and ff; open and
       listed (replica_tracking, DR19).
   * - DR6
     - The detector fired on the replica pulse's leading edge, while the ring is released at the trailing edge; the
       pulse width and thresholds move the loop's centre by 0.3%.
     - high
     - det_delay copies the path from replica A's input to the divided edge, starting its tap copy where the ring is
       released rather than at the pulse's trailing edge, then a 5-bit trim (DR12).
     - The skew bench (run outside CI) puts equal crossings near trim code 22 at tt and 20 at ss and below code 0 at
       ff. The sign-off run's transistor loop searches the trim in lock: it ends at code 31 at tt, 28 at ss and 29 at
       ff, with the crossings 13.7, 15.6 and 11.4 ps apart, the detector's own zero lying off equal crossings; listed
       (trim_search, detector_offset).
   * - DR7
     - Switches across two stages and a divider buffer on one node load the ring unevenly, a 3.4 ps systematic
       spacing error.
     - high
     - An off dummy switch across stage 3 and twelve identical buffers, two on each node as phases and taps.
     - The phases bench in its systematic mode at ss on the fastest codes without mismatch: 0.50 ps (run outside CI,
       schematic).
   * - DR8
     - A small first buffer inverter has a threshold sigma of 7 mV, 1.3 to 1.9 ps an edge on a slow ss ring edge.
     - high
     - The first buffer stage is differential and resolves each node against its complement.
     - The phases bench with fixed-seed samples (run outside CI, schematic, 6 um injection switches, 5 of 16
       samples at tt, 2 at ss and ff): 11.77, 13.42 and 7.01 ps worst; free-running the buffers' mismatch is nearly
       all of it, and the buffer bench gives 4.22 ps of delay sigma a buffer against about 0.6 ps in the budget. Open
       and listed (doc/notes/phase-buffer-mismatch.md).
   * - DR9
     - A fixed 16-cycle fast gear leaves the code 1.2 LSB off at the gear change, and decisions taken before the
       restart push it the wrong way; lock comes 60 cycles after wake.
     - high
     - The integrator is frozen until the restart, starts at 2 LSB and halves at each reversal to 1/8 LSB, loading
       the midpoint of the last two reversals; lock windows count from the last gear change.
     - Logic unit tests of the step sequence and of the freeze. The logic bench's sleep and wake case (sign-off run,
       model) relocks in 48 and 49 cycles after a 5 C rise and fall against 50, since the model's 100 ps clock bridge
       (52 before, doc/notes/logic-wake-relock-budget.md, doc/notes/model-decision-clock-race.md); the 0 to 2 cycles
       of code-path lag are not run.
   * - DR10
     - A waveform ring model through 2 ms and a transistor loop at 150 points a cycle exceed the run limit.
     - high
     - A phase-domain model, and the specification's two-run form for a corner whose loop exceeds 20 minutes.
     - Every run of the loop bench prints its ngspice point count and CPU time (transistor_points,
       transistor_cpu_s, settle_points, settle_cpu_s); the README's budget table carries them. The whole loop on
       transistors takes about an hour of one core a corner, so the loop bench uses the two-run form.

Review of the first loop
------------------------

DR11 to DR17 come from the first transistor loop's netlists and runs, DR18 to DR22 from a further reading of the
revised plan with the first loop's measured figures.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR11
     - The beta multiplier's current rises with temperature and the ring follows it, 44 to 46% from -40 to 125 C at
       fixed codes, against a 28% fine span.
     - high
     - The bias sums the beta multiplier's current with a gate-source voltage over a resistor, about one fifth and
       four fifths, weighted from the ring's slope at constant current (+0.06% per C).
     - osc bench in the sign-off run at tt, ss and ff: slope 0.025, 0.014 and 0.022% per C at the 800 MHz codes
       (own row ring_slope, 0.05), fine_drift met with 28.8, 24.3 and 29.0% of margin (schematic).
   * - DR12
     - det_delay's fixed delay copied neither the tap buffer nor the divider, so the detector's zero sat 174 to 244 ps
       from the divided edge, beyond the trim.
     - high
     - det_delay starts at replica A's input and copies the receiver, pulse 1 with its switch, a tap buffer and the
       divider's clock path, flop and output stage, then a 5-bit trim; the logic searches the trim in lock.
     - The skew bench (run outside CI) put the detector clock 531 ps after the divided edge with the first copy,
       about 90 ps before it at trim 16 with a shorter fixed path, and with four inverters added to that path +2.4 ps
       at code 16 at tt (-1.5 ps after the search, at code 14), near zero at code 16 at ss, and +9.5 ps at code 0 at
       ff, just beyond the trim (doc/notes/det-delay-fixed-delay.md). With the trim's bits at 1, 2, 4, 7 and 14
       units equal crossings lie near code 22 at tt, 20 at ss and below code 0 at ff: the copy is gates only and
       does not track the ring-time part of the divided path over process. The loop bench's transistor run now
       searches the trim in lock (DR6); open and listed (trim_search, trim_drift).
   * - DR13
     - The fine DAC's binary carry 256 to 254 kicked ph0 by 120 ps.
     - high
     - Steering cells: every bit's current is switched between the ring and a dump diode, so no source turns off,
       and every bit has equal drivers and gate loads.
     - dac_step bench at tt, ss and ff, in the sign-off run (own row fine_kick): with ten bits and a carry dummy,
       2.70, 2.54 and 2.54 ps across 511 and 512 and from 512 to 510, against 3 ps
       (doc/notes/fine-dac-carry-steering.md, doc/notes/fine-dac-carry-dummies.md).
   * - DR14
     - CI took 42 minutes on 8 cores with the first loop alone, and the plan adds as much again.
     - high
     - A CPU budget for the whole of CI; .ci/run prints its CPU and wall time.
     - .ci/run prints its time (the README's budget table, from this release's verification run). Every bench
       that holds a row of the specification is in the sign-off configuration; those over their share are listed
       with their logged CPU (loop_cpu, model_cpu, phases_cpu, standby_cpu, noise_cpu).
   * - DR15
     - The model woke its ring at once, but no bench woke the bias, DAC, replica supply and ring on transistors.
     - high
     - A transistor wake with held codes at each corner records frequency against time.
     - standby bench in the sign-off run: within 0.3% of the held frequency 69.9, 92.4 and 59.1 ns after the wake at tt, ss
       and ff, the woken ring ending -0.032, -0.061 and 0.143% from it (doc/notes/wake-filter-offset.md). The model's relock
       run starts its ring from a fitted dead time, wake curve and filter offset (listed, wake_fit).
   * - DR16
     - Phase spacing judged free-running hides the pulses' disturbance next to stage 3.
     - medium
     - The figure is the larger of free-running and locked with both pulses, over whole reference cycles.
     - The phases bench in the sign-off run prints both from one transient a sample, locked in both lock states:
       19.34 ps at tt over 16 samples; open and listed (phase_spacing).
   * - DR17
     - pol sampled after the div_invert selection would make a part that sleeps with div_invert at 1 count the wrong
       crossing.
     - high
     - pol is the raw tap, sampled ahead of the selection, and the logic sets div_invert = not pol.
     - Logic unit tests for both values. The standby bench wakes the top with div_invert held at 1 at tt, ss and ff
       (run outside CI): pol was read raw, div_invert written as its inverse, and every divided edge came N ring
       periods apart on the designated crossing, with no restart but the logic's.
   * - DR18
     - A temperature-flat bias lifts the ff cold bottom over 600 MHz.
     - high
     - The fixed node capacitors shrink and the band unit grows (2.2 um square), re-deriving the tuning with the flat
       bias.
     - osc bench (schematic): 362 to 1280 MHz at tt, 284 to 1054 MHz at ss hot, 469 to 1570 MHz at ff cold with cap
       low, inside
       the revised budget (375, 840 and 580 MHz).
   * - DR19
     - Replica B runs 35 ps slow at 591 MHz, and the spacing was judged at 800 MHz only.
     - high
     - Replicas A and B both from the reference, on stages scaled from the ring's, with the ring's loads and the
       follower supply; the phases bench runs locked at 600, 700 and 800 MHz.
     - inject bench in the sign-off run: replicas 15.35, 36.07 and 18.88 ps off a ring stage at the worst N at tt,
       ss and ff, against 3 ps; open and listed (replica_tracking, doc/notes/replica-corner-drift.md). The phases_low
       bench runs 4 samples a corner locked at 700 and 600 MHz: 15.31 and 18.61 ps at tt (listed,
       phase_spacing_700, phase_spacing_600).
   * - DR20
     - The locked spacing budget kept only the free-running terms.
     - high
     - A locked budget line, with the buffer inputs at twice the first cut's area.
     - phases, phases_low and phases_systematic benches in the sign-off run: locked at 800, 700 and 600 MHz, 19.34,
       15.31 and 18.61 ps worst at tt, in the worse of the two lock states, and 5.15 ps without mismatch at 800 MHz;
       open and listed (doc/notes/phase-locked-systematic.md).
   * - DR21
     - The plan's own CPU table exceeded the cap once the measured loop was counted.
     - high
     - Every bench has a share of the cap, taken from its logged time.
     - The README's budget table gives each bench's logged CPU; .ci/run prints the total.
   * - DR22
     - 32-LSB thermometer cells over binary bits still switch 63 LSB at each cell boundary.
     - high
     - Steering cells (DR13), so no step turns a source on or off.
     - dac_step bench, as DR13.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The detector trim is set at one temperature. Gate delay in the detector path drifts by about 20% from -40 to
       125 C while the lock point stays at T/6, so the loop settles about 0.34% off and the spur reaches -29 dBc.
     - high
     - det_delay copies the divided path from replica A's input (DR12); the model carries a skew slope against
       temperature with the trim frozen.
     - The skew bench's -40 and 125 C cases are not run (one case costs 11 to 24 minutes of one core); listed
       (trim_drift, temperature_trim).
   * - R2
     - The relock row assumes 10 cycles for the bias, DAC and ring to wake; a slow wake at ss would inject into a
       ring outside its lock range.
     - high
     - The standby bench wakes the bias, fine DAC, ring core with its replica supply and buffers on transistors with
       the 800 MHz codes held, and prints the detuning against time for the model's relock run.
     - standby bench: within 0.3% 75.6, 94.7 and 55.4 ns after the wake at tt, ss and ff; replica supply within
       5 mV at 90, 130 and 70 ns (listed: replica_wake, relock).
   * - R3
     - If pol were sampled after the div_invert selection while the logic took it as raw, a wake with div_invert held
       at 1 would select the wrong crossing and recalibrate.
     - high
     - pol is the raw tap t5, sampled ahead of the selection, and the logic sets div_invert = not pol whatever it
       held before.
     - Logic unit test for pol = 0 and 1 from either held div_invert; the standby bench's transistor wake with
       div_invert at 1 counted right at tt, ss and ff (as DR17).
   * - R4
     - Phase spacing judged free-running hides the disturbance that the pulses add to stages 1 and 2, about 1.6 ps
       next to stage 3.
     - medium
     - The phases bench runs free-running and locked with both pulses over whole reference cycles in one transient.
     - phases bench, run outside CI (listed, phase_spacing).

Review of the corners
---------------------

DR23 to DR29 come from the schematic runs of the replicas, the phase buffer, the detector path and the benches' CPU at
three corners, DR30 to DR35 from a further reading of the plan revised by them, with the figures measured so far, and
DR36 and DR37 from later runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR23
     - Replicas at 0.192 and 0.091 of a ring stage's drive, fed by the reference buffer's sharp edge, miss a ring
       stage by up to 15.7 ps at tt, 35.9 at ss and 19.1 at ff, and replica B moves 30 to 52 ps from N = 6 to 8.
     - high
     - A replica chain of full-size ring stages with the ring's loads on the follower supply, one or two shaping
       stages from the reference, then the stages that trigger pulse 1 and pulse 2.
     - Not built yet; open and listed (replica_tracking). The inject bench in the sign-off run prints both replicas'
       error against a ring stage at N = 6, 7 and 8: worst 15.35, 36.07 and 18.88 ps at tt, ss and ff (schematic).
   * - DR24
     - Pulses that land at different points of the ring's cycle pull it in opposite directions every reference cycle
       and move two spacings by about 4 ps, 4.2, 4.5 and 6.6 ps at 800, 700 and 600 MHz without mismatch.
     - high
     - The replica chain (DR23); stage 3's dummy is pulsed as a third input if pulse 1 alone still moves the spacing.
     - phases_systematic bench in the sign-off run, no mismatch, 800 MHz at -0.13, 0 and +0.13% of detuning: 5.15,
       7.99 and 1.00 ps at tt, ss and ff with both pulses, and 4.54, 5.95 and 3.28 ps at 0% with pulse 1 alone, so the
       hold of the pulsed stage itself moves the spacing at tt and ss; open and listed (phase_systematic,
       doc/notes/phase-locked-systematic.md).
   * - DR25
     - The phase buffer's first inverter decides on a node held near its threshold by the feedback resistor, 4.2 ps
       of delay sigma a buffer, and draws 326 uW.
     - high
     - An inverter-chain buffer whose first decision is made on a node that slews at the ring's own rate.
     - Not built yet; open and listed (phase_buffer_speed, phase_spacing). The phases bench in the sign-off run, 16
       samples: 19.34 ps at tt, free-running almost all buffer mismatch (ring nodes at most 2.62 ps).
   * - DR26
     - det_delay copies gates only, while the divided edge carries ring time that grows with the period, so the
       search ends at the trim's end and cannot follow N.
     - high
     - det_delay starts from the replica chain at the stage that matches the counted crossing.
     - Not built yet; open and listed (trim_search). The loop bench's transistor run reads the divided edge 37.3 and
       17.9 ps late at codes 16 and 31 at tt and 61.5 and 23.5 ps at ss, so equal crossings lie beyond the trim.
   * - DR27
     - The settling run left CI for its CPU and stood on an ideal delay line for det_delay.
     - high
     - The settling run's oscillator and divider are the model's phase-domain ring fitted at the corner, every other
       block transistors; the transistor run starts in lock and carries the T/8 step.
     - loop bench in the sign-off run at tt, ss and ff: the transistor run starts in lock from the tuning run's
       snapshot and carries the T/8 step (model error 4.89, 11.49 and 2.10% at tt, ss and ff, schematic against the
       model with its sawtooth pull, doc/notes/model-pull-shape.md). The settling run on the model's ring with
       det_delay and the detector path on transistors locks in 42, 45 and 47 cycles at tt, ss and ff and holds 100
       cycles (doc/notes/settling-run-cost.md).
   * - DR28
     - A 3% step of the ring's frequency, just beyond the lock range, was declared lost after 185 cycles.
     - medium
     - The count check keeps the signed count error across windows: two edges of slip one way within three 64-cycle
       windows is loss.
     - The logic bench's step cases in the sign-off run (model): 2, 3 and 5% steps lost in 42, 41 and 12 cycles and
       relocked, with the slip count read by synchronisers on both reference edges; logic unit tests of both
       directions and of an edge on either sampling instant (doc/notes/logic-step-loss.md).
   * - DR29
     - The inject, phases, model, loop and standby benches took five to twenty times their CPU shares.
     - high
     - Each bench measures its rows with the shortest transient that decides them, on the blocks the rows name.
     - Every bench in the sign-off run prints its CPU; the README's budget table gives each bench's logged time
       against its share. The benches over their shares are listed (loop_cpu, model_cpu, phases_cpu, standby_cpu,
       noise_cpu) and CI's total with them (ci_cpu).
   * - DR30
     - No whole chain stage matches the counted crossing, 1.46 stage delays before pulse 1's trailing edge at N = 8.
     - high
     - An interpolator between two chain stages for the part of the skew that scales with the period.
     - Not built yet; open and listed (trim_search). Not measured at N = 6 and 7 yet.
   * - DR31
     - The trim searched away from zero detuning reads the phase offset of the detuning as skew.
     - high
     - The trim is searched only at the counted zero-detuning code, and the last fine count runs over 8192 cycles.
     - Logic unit tests of the 8192-cycle last count; the logic bench's cold starts end with count errors of 0.0146,
       0.0019 and 0.0001% at N = 6, 7 and 8. The loop bench's settling run searches the trim at the tuning run's code;
       100 held cycles after lock its code lies 0.18, 0.28 and 0.03% above that code at tt, ss and ff, with the trim at the
       end of its range (listed, settled_detuning, trim_search).
   * - DR32
     - The CPU shares were taken from smaller decks than the plan builds.
     - high
     - Each share is re-cut from a timed run at the bench's real size; runs that only a finding needs are make
       targets outside CI.
     - Each bench's share in the README's budget table is taken from its timed run at full size in this release;
       .ci/run prints the total.
   * - DR33
     - The locked spacing was judged only at zero detuning, while 0.13% of detuning moves the pulsed spacings by about
       0.5 ps.
     - medium
     - The run without mismatch is taken at -0.13%, 0 and +0.13% of detuning and held to 1.5 ps.
     - phases_systematic bench in the sign-off run, as DR24; open and listed (phase_systematic).
   * - DR34
     - The settling run's divided clock came from a behavioural path whose error shifts the trim and the settled code.
     - medium
     - The model's divided clock carries the tap buffer's and divider's delays fitted on transistors, fit error
       printed; the transistor run prints the ring's free-running detuning at its codes.
     - The loop bench's transistor run prints the transistor ring's free-running detuning at its start code: -0.0004,
       0.0106 and 0.0238% at tt, ss and ff. The settling run's divided clock carries the tap buffer's and divider's
       delays fitted from the transistor run, with fit errors of 3.53, 4.42 and 3.29 ps at tt, ss and ff against
       5 ps.
   * - DR35
     - A detuned pull-in read pol while the ring still slipped, counted the wrong crossing, and never recovered.
     - high
     - pol is read only from two agreeing reads once injection holds the ring, and a watchdog recalibrates.
     - Logic unit tests of the pol reads and the watchdog; the logic bench's six wrong-crossing starts from 1.4% low
       to 1% high recover through the watchdog 21 to 73 cycles after the restart. The loop bench's settling run,
       with the restart and the polarity read from the logic, counted the right crossing from the 1% start at tt,
       ss and ff; the watchdog did not act there.
   * - DR36
     - The model's wake ended at the woken level and dropped the fine DAC's filter offset.
     - medium
     - A 3 um dummy on pfilter takes back the bypass charge; the model carries the offset.
     - Model bench: relock 44, 47, 46 cycles at tt, ss, ff.
   * - DR37
     - rst_n released as vdd arrives after a 2 us ramp: calibration ends near fine's bottom.
     - medium
     - The logic document holds rst_n low 25 us after vdd is in range.
     - Bias and fine DAC runs after a 2 us ramp.
