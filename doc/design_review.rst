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
     - Loop bench at tt, settling runs: from the quarter-period start (sign-off run) lock in 81 cycles, and from
       the wrong-polarity lock point (``make loop-wrong``) lock in 95 cycles with div_invert set to 1 by pol, each
       held 100 cycles. Logic unit test of pol to div_invert for both values. Not run yet at the other corners and
       at N = 6, 7.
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
     - The osc bench at every corner prints fmin and fmax. The cal_fail case of the logic bench is not built yet.
   * - DR4
     - Binary band steps of 7 to 8.5% near the fast end exceed what a 22% fine range can carry through the
       temperature ramp.
     - high
     - Five band bits and a nine-bit fine DAC with at least 26% span and an LSB of at most 0.06%.
     - The osc bench prints the fine span. The model ramp from -40 C calibrations is not built yet.
   * - DR5
     - Replicas fed from a scaled copy of the DAC current switch twice a reference period, so their rail and delay
       depend on N and the detector zero moves.
     - high
     - Replicas run on a follower copy of the ring's virtual supply.
     - The loop bench's transistor run prints replica B's delay, which spaces pulse 2 from pulse 1, against a ring
       stage (replica_minus_stage_ps, -6.5 ps at tt with N = 8) at every corner it runs. N = 6 and 7 wait for the
       inject bench.
   * - DR6
     - The detector fired on the replica pulse's leading edge, while the ring is released at the trailing edge; the
       pulse width and thresholds move the loop's centre by 0.3%.
     - high
     - det_delay takes a full replica pulse with its switch load and fires on its trailing edge through a 4-bit trim.
     - The loop bench's transistor run prints the skew of the divided edge against the detector clock
       (transistor_skew_ps, -231 ps mean over its ten tracked cycles at tt, 174 ps at the last), and the settling run
       prints its settled skew and detuning. The zero is outside the trim range at tt; listed as open.
   * - DR7
     - Switches across two stages and a divider buffer on one node load the ring unevenly, a 3.4 ps systematic
       spacing error.
     - high
     - An off dummy switch across stage 3 and twelve identical buffers, two on each node as phases and taps.
     - By construction in the analog top; the phases bench without mismatch is not built yet.
   * - DR8
     - A small first buffer inverter has a threshold sigma of 7 mV, 1.3 to 1.9 ps an edge on a slow ss ring edge.
     - high
     - The first buffer stage is differential and resolves each node against its complement.
     - By construction in phase_buffer; the phases bench with 16 samples is not built yet.
   * - DR9
     - A fixed 16-cycle fast gear leaves the code 1.2 LSB off at the gear change, and decisions taken before the
       restart push it the wrong way; lock comes 60 cycles after wake.
     - high
     - The integrator is frozen until the restart, starts at 2 LSB and halves at each reversal to 1/8 LSB, loading
       the midpoint of the last two reversals; lock windows count from the last gear change.
     - Logic unit tests of the step sequence and of the freeze. The wake runs of the logic bench are not built yet.
   * - DR10
     - A waveform ring model through 2 ms and a transistor loop at 150 points a cycle exceed the run limit.
     - high
     - A phase-domain model, and the specification's two-run form for a corner whose loop exceeds 20 minutes.
     - Every run of the loop bench prints its ngspice point count and CPU time (transistor_points,
       transistor_cpu_s, settle_points, settle_cpu_s); the README's budget table carries them. The whole loop on
       transistors takes about an hour of one core a corner, so the loop bench uses the two-run form.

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
     - Not built yet. The detector delay must be made to track a ring stage, and the skew against temperature fitted
       into the model with the trim frozen through the ramp.
     - Pending (temperature_trim).
   * - R2
     - The relock row assumes 10 cycles for the bias, DAC and ring to wake; a slow wake at ss would inject into a
       ring outside its lock range.
     - high
     - Not built yet. A transistor wake run at each corner records frequency against time, and the model's relock
       run applies it.
     - Pending (relock, standby).
   * - R3
     - If pol were sampled after the div_invert selection while the logic took it as raw, a wake with div_invert held
       at 1 would select the wrong crossing and recalibrate.
     - high
     - pol is the raw tap t5, sampled ahead of the selection, and the logic sets div_invert = not pol whatever it
       held before.
     - Logic unit test for pol = 0 and 1 from either held div_invert; the transistor wake with div_invert at 1 waits
       for standby (pending).
   * - R4
     - Phase spacing judged free-running hides the disturbance that the pulses add to stages 1 and 2, about 1.6 ps
       next to stage 3.
     - medium
     - Not built yet. The phases bench must also run locked at 800 MHz with both pulses, over whole reference cycles.
     - Pending (phases_bench).
