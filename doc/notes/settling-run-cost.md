# Settling run on the model's ring

The loop bench's settling run gives loop.lock_cycles. The oscillator and the divider are the model's phase-domain ring
(model/isovane_ring.va, compiled by OpenVAF and loaded as OSDI), so no ring edge is simulated. The reference buffer,
the bias, the replica stages with their follower supply, the two replica receivers, both pulse generators, det_delay,
the aligner and the detector are the corner's transistor netlists, and the logic runs in d_cosim on Icarus Verilog.
The run comes after the transistor run in the same bench and takes its fits from the tuning run and the transistor
run of that corner.

## Fits

| Quantity | From | Use |
|---|---|---|
| ring law | the tuning run's start code, its free-running frequency there and the slope of its two fine points | f_band0 and fine_span, band held |
| pull | the tuning run's phase response, fitted by model/fit.tcl | pull_offset, pull_sin1, pull_steepness, pull_shift |
| divided clock | the transistor run's tracked cycles: the divided edge's mean lag on the firing reference edge | divided_delay, the lag at the model's lock point |
| fit error | the same cycles: the largest miss of the lag that each cycle's ring phase gives (ph0's phase at the firing edge less the pull's zero, times the ring period) | printed as settle_divided_fit_error_ps, at most 5 ps |
| lock offset | the mean of that phase over the cycles | printed as settle_lock_offset_ps |
| divided and tap edges | 10-90% rise of div_out and tap5 in the same run | divided_gain and the tap's steepness |
| tap phase | tap5's rising crossing after the firing edge, circular mean over the same cycles | the aligner's tap |
| crossing | div_invert in the transistor run's lock | the model's div_invert is the logic's inverse where the transistor run counted tap2 |
| replica rail | the ring rail in the tuning run's snapshot | the replica follower's input, held |

The divided clock carries the tap buffer's and the divider's delays together with the ring time between the firing
edge and the counted crossing. The ring's phase comes from v(phase) of the model as N (fref t - 0.25) + v(phase).
The transistor ring locks 95.7 ps (tt) and 82.3 ps (ss) later in its cycle than the model's fitted lock point. The
pull is fitted from single edges on a free ring, which is one candidate for the offset, not separated. The first
settling runs placed the divided edge and the tap by the ring's phase, so at the model's lock point both came that much late: at tt the divided edge sat 93 ps after the
detector clock during the trim search, and at ss the aligner read the other polarity and the trim was searched on the
wrong crossing (the divided edge 690 ps after the clock). Both are now placed as they lie in the transistor lock, and
the offset is printed.

The aligner samples the tap once a reference cycle. The model's tap therefore reaches it only from 0.2 to 2.4 ns
after each firing edge and is held low elsewhere, because an 800 MHz tap with its real 50 ps edge would put time
points on every ring edge. Pulse 1 and the aligner's sample fall 0.7 to 1.3 ns after the firing edge at every corner.
The pulse generators drive a copy of the injection switch's gate with its source and drain at the ring's common mode.

## Sequence

The run starts from the tuning run's snapshot of the blocks it shares with the tuning deck, with the reference high
and the ring at its zero-detuning lock point. The logic leaves reset at 60 ps with presets at the zero-detuning code,
the transistor run's trim and the trim search on. Eight fast clocks take it through its preset and most of its
power-up wait, and ref_clk clocks it from its first rise, which turns injection on. It pulls in, restarts the
divider through the transistor aligner, searches the trim in lock and reaches tracking.

The bench then resets the logic with the fine code 1% high (33 LSB at tt), the searched trim and no search. When the
logic turns injection on again, the reference and the model's reference delay move earlier together, within a high
half of the reference, so that the ring stands a quarter ring period from a lock point. lock_cycles counts reference
cycles from that step to the lock declaration. The run stops 101.5 cycles after the declaration, and the lock is
judged on the waveforms: declared and never lost after the step, held for 100 cycles, the divided edge within 0.05 ring
period of its mean phase over the held cycles, and within a quarter ring period of the detector clock in every held
cycle (the right crossing). The logic's search moves the trim one code each two reference cycles, and at ff it walked from code 6 to 31 and
was cut off by a first window of 60 cycles, so the window is 80 cycles, which holds a walk over the whole range. A run
that does not reach tracking within 80 cycles, injection within 15 cycles of the
second reset, or lock within 300 cycles of the step prints no lock_cycles.

## Figures

Schematic blocks, N = 8. The transistor run and the tuning run are those of `signoff sim signoff/isovane.toml loop
--corner C` (tt, ss); the settling part was run again from the same folders with the code of this release, because the
sign-off run at ss was stopped by the bench's 45-minute time-out while its settling part ran. The first two columns
are the first form (largest step 250 ps everywhere, divided edge and tap placed by the ring's phase).

| Figure | tt, first form | ss, first form | tt | ss |
|---|---|---|---|---|
| divided clock's fit error (ps) | 3.45 | 4.16 | 3.45 | 4.16 |
| model's lock point against the transistor lock (ps) | | | 95.7 | 82.3 |
| trim after the search at the zero-detuning code | 31 | 31 | 31 | 31 |
| divided edge after the detector clock during the search (ps) | 93 | 690 (other crossing) | 3 to 8 | 9 to 15 |
| fine code at the step (zero-detuning code) | 467 (433) | 418 (382) | 467 (433) | 418 (382) |
| restarts after the step | 1 | 1 | 1 | 1 |
| lock_cycles | 36 | 38 | 43 | 44 |
| held cycles, phase wander over them (ps) | 101, 2.28 | 101, 4.43 | 101, 2.77 | 101, 2.35 |
| divided edge against the detector clock over the held cycles, mean and worst (ps) | -11.1, -16.4 | -8.7, -19.8 | -9.6, -12.0 | -3.7, -6.1 |
| fine code at the end | 458 | 405 | 438 | 388 |
| CPU (s), time points | 678, 32672 | 617, 30045 | 742, 38892 | 700, 36942 |

The first form's ss run locked at the model's other lock point after the step, where the late tap of the first form
put the aligner's polarity right, so its lock stood on the waveforms although its trim search had run on the other
crossing. In this release's runs the trim search ends at code 31 at tt and ss with the divided edge still 3 to 15 ps
late, as in the transistor run (the pending trim_search). The logic declared lock 43 and 44 cycles after the step, and
at the end of the 100 held cycles the fine code was 5 and 6 LSB above the zero-detuning code (0.16 and 0.17%) and still
moving in the integrator's slow gear, so the held run does not give the settled detuning.

The ff corner was not run: its transistor run alone takes about 1700 s of one core, and the sign-off run at ff was
stopped to leave the machine's share to the tt and ss settling runs.

On the merged tree of this release, with the model's sawtooth pull and the 80-cycle search window, `signoff sim
signoff/isovane.toml loop --corner C` gave, schematic blocks:

| Figure | tt | ss | ff |
|---|---|---|---|
| lock_cycles | 42 | 68 | 44 |
| held cycles, phase wander (ps) | 101, 2.00 | 101, 3.54 | 101, 3.44 |
| divided edge against detector clock over the held cycles, mean and worst (ps) | -9.6, -11.4 | -4.9, -8.6 | -8.7, -12.6 |
| divided-clock fit error (ps) | 3.48 | 4.16 | 4.39 |
| trim after the search | 31 | 31 | 31 |
| fine code at the end (zero-detuning code) | 439 (433) | 392 (382) | 493 (492) |
| settling run CPU (s), time points | 753, 38828 | 833, 42033 | 1095, 55138 |

The tt and ss runs had about nine other runs beside them and the ff run none. At tt and ss the search ended at 110 ns,
inside the earlier 60-cycle window, so their figures do not depend on the window.

## Cost

CPU is user plus system time of the ngspice process, one thread, on the shared 8-core machine with eight to twelve
other runs beside it. The deck uses the KLU solver, as every loop deck does.

The trials below ran the settling deck's first 120 ns at tt, with the tt netlist and header but placeholder fits (a
divided delay of 1.5 ns, the logic searching the trim from code 20), so their time steps follow the same edges as the
full run. Points are ngspice's transient time points, rejected ones included; a reference cycle is 10 ns.

| Attempt | Simulated (ns) | Points | CPU (s) | Note |
|---|---|---|---|---|
| behavioural oscillator and divider, det_delay an ideal line (earlier form, ss) | 1765 | 90788 | 1281 | with its own tuning and fit; an ideal delay between transistor blocks, which the two-run form does not allow |
| the same with det_delay on transistors (earlier form, tt) | | | over 3600 | about 30 ns a minute, time step at most 25 ps |
| model ring, largest step 100 ps (trial) | 30 | 694 | 20.4 | |
| model ring, largest step 100 ps (trial) | 120 | 2773 | 75.5 | 189 accepted points a reference cycle |
| model ring, largest step 250 ps (trial) | 120 | 2509 | 71.9 | 160 a cycle |
| model ring, largest step 1 ns (trial) | 120 | 2456 | 66.2 | 154 a cycle |
| model ring, largest step 250 ps, `option bypass=1` (trial) | 120 | 2513 | 52.4 | not kept, below |
| model ring, largest step 250 ps, whole run at tt | 1575 | 32672 | 700 | 207 points a reference cycle, 0.44 s a simulated ns |
| model ring, largest step 250 ps, whole run at ss | 1606 | 30045 | 617 | det_delay's clock 30 to 36 ps late, below |
| whole run at tt, step held to 25 ps for 2.4 ns after each firing edge | 1645 | 38892 | 742 | 236 points a reference cycle, 0.45 s a simulated ns |
| whole run at ss, the same | 1656 | 36942 | 700 | |
| first 62 ns at ss, largest step 25 ps | 62 | 2839 | 49.4 | |
| first 62 ns at ss, 250 ps, held to 25 ps for 2.4 ns after each firing edge | 62 | 1559 | 30.2 | det_delay's clock as with 25 ps |

In the 100 ps trial a reference cycle took about 50 points in the 1.5 ns after the firing edge (reference buffer,
replica stages, receivers, pulse generators, det_delay, the aligner's sample and the detector), about 20 from 2 to 3 ns
(det_delay's divider copies and the tap's window closing), about 50 from 4.5 to 6.5 ns (the reference's rising edge
through the buffer and replicas, the logic's clock and its outputs) and 5 in each other half nanosecond, set by the
largest step. With a 250 ps step the quiet half nanoseconds take 2 to 3 points. The model ring itself adds no points
beyond its reference edges, so the transistor blocks' own edges now set the time step.

`option bypass=1` took 27% off the trial, but on the transistor run it moved the detector's skew by 7 ps
(doc/notes/loop-lock-start.md), so the deck does not take it. Starting the logic past its power-up wait with a burst of
fast clocks saves about 8 reference cycles of the first part. The second part still waits out the logic's power-up
wait of 9 cycles after the reset, and the 100 held cycles are the figure's own definition. Verilator for the logic and
KLU against the default solver were not tried on this deck.

## Time step in det_delay

With a largest step of 250 ps throughout, det_delay's clock came 10 to 24 ps later than in the transistor run at tt,
varying by 7 ps from cycle to cycle, and 30 to 36 ps later at ss, with the same trim (31) and blocks. The first
62 ns of the ss deck were run again with a 25 ps step, the transistor run's. The detector clock's first six delays
after the reference's falling edge came 19 to 38 ps earlier (1926, 1828, 1796, 1779, 1772 and 1766 ps, against 1960,
1856, 1835, 1800, 1804 and 1799 ps with 250 ps), settling toward the transistor run's 1755 ps. The model ring therefore holds the step to
25 ps (edge_step) from each firing edge until the tap's window closes 2.4 ns later (edge_window), which gave the same
six delays to 1 ps at 0.61 of the CPU of a 25 ps step throughout.

## Status

The loop bench prints loop.lock_cycles from the settling run at every corner it runs. Its transistor run still comes
first, at the tuning run's code and with its own trim estimate, because the settling run takes its divided clock and
its starting trim from it, so the transistor run does not start at the settling run's codes and trim. The settling run takes 700 to 742 s of
one core a corner, under 15 minutes but over the 8 to 10 minutes aimed at. With it the loop bench takes about 2150 s of one core at tt (tuning 436 s,
transistor run 978 s) and about 1750 s at ss (342 and 714 s), and an estimated 2800 s at ff, which is over the bench's
45-minute time-out on the shared machine and over the loop's share of CI's CPU.
