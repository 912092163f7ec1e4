# Transistor run started in lock

The loop bench's transistor run is the specification's ten reference cycles on transistors, started in lock. It
simulates the whole analog top on transistors with the logic in d_cosim, and it starts from a state of the ring
taken from the tuning run, so neither the power-up nor a pull-in is simulated.

## Start

The tuning deck (the ring with its bias, DAC, buffers, replica chain and pulse generators) finds the code for
800 MHz from two fine points on the chosen band. The tuning law bends, so one more point at that code moves it along
the same slope. At tt the two points gave code 442, which ran at 802.0 MHz, and the code moved to 433, which ran at
800.0 MHz. The free ring then runs at the new code up to 35 ns, 2.9 ns into a high half of the reference, where the
replica chain has settled, and every node voltage at that point is written (the snapshot). Its ph0 crossings give
the transistor ring's free-running detuning at the code (free_detuning_pct). The phase response runs follow at the
same code. Their stable zero, interpolated between the two samples that straddle it (lock_phase), is the ring's
phase at the firing edge in lock at zero detuning. A sign change across the response's reset is also a pair of
opposite samples, so the pair with the smallest step is taken, and it must be under 0.1 cycle. The model's pull is
fitted to the same samples apart from this. Where the fit fails its own check, as at ss on this release's blocks,
the transistor run still runs and the model's step response is not run, so loop.model_error_pct is not printed.

The transistor deck sets an initial condition on every node that it shares with the tuning deck. The blocks that the
tuning deck leaves out (the aligner, the divider, the detector and det_delay) take theirs from an operating point of
those four blocks alone, solved first in a deck of their own. Their inputs from the ring and the reference buffer
(trig_a, trig_b, tap5, tap2, ref_p and ref_n) are held there at the snapshot, and their pins at the bench's levels at
time zero. The whole top's operating point then starts with every node held and needs no gmin or source stepping.
det_delay's copy of the aligner's pol flop is never clocked, so its slave latch keeps whichever state the operating
point gives it. A nodeset starts it with q high, where the whole top's operating point with only the snapshot held
leaves it at tt and ff. The reference starts high, and its first falling edge is placed lock_phase ring periods after a rising
crossing of ph0, the first such point after 3 ns. The pulses therefore land at the lock point from the first cycle.

## Bench pins and the logic

Until the handover the bench drives the pins into the analog top, and the logic's own outputs are not connected.

| Pin | Bench level before the handover |
|---|---|
| band, fine, div_sel | the presets |
| inj_en, inj2_en | high from 1 ns |
| div_invert | the complement of pol from 1 ns |
| div_align | high from 0.55 to 1.55 reference periods after the first edge, so the aligner restarts the divider at the second pulse |
| det_trim | code 16 to 2.5 periods, code 31 to 3.5 periods, then the estimate below |

The operating point was not found with injection on or with div_invert tied to pol from the start, so both wait
for 1 ns.

The divided edge less the detector clock is read in the third cycle at code 16 and in the fourth at code 31. The two
give the trim unit at the corner and, through the trim weights, the code at which the two crossings are equal. That
code goes to the bench's trim and to the logic's trim preset. Note that the detector's decisions turn 11 to 16 ps from
equal crossings (detector_offset), so from this trim the integrator moves the code until its decisions split. The
logic's own trim search is not run. From code 16 it took 15 codes at tt, 30 reference cycles, which is more than the
rest of the run.

The logic leaves reset at 60 ps and idles unclocked. From 3.55 periods a burst of clocks 150 ps apart takes it
through the preset, power-up, pull-in, restart and settle steps to tracking, and ref_clk clocks it from then on. The
switch is taken from the step register, which reads one clock late, so one burst clock lands in tracking. That
clock makes the integrator's first update, at most 2 LSB, from the decision of the fourth cycle. While the burst runs
the pins stay with the bench, so the logic's restart pulse, 150 ps long, never reaches the aligner. The logic reads pol
from the aligner, which by then samples a held ring, and sets the same div_invert as the bench. At 3.97 periods the
pins pass to the logic over 50 ps, before the fifth firing edge.

Because the restart and the polarity come from the bench, this run does not test the sequencer's polarity check
(DR35). The logic bench and the settling run do.

## Tracking and the step

The run stops when the step register reads tracking, goes on for ten reference cycles, moves the reference by T/8 in
the middle of a high half cycle, and follows ph0 for ten cycles more. The figures of the ten tracked cycles (count,
sign of correction, skew, spur, power) and the step comparison with model::step_response are read as before (the
notes "Two misreadings in the loop bench's transistor run" and "Model agreement on a reference phase step").

## Figures

`signoff sim signoff/isovane.toml loop --corner C` on the tree with the logic's DR35 changes, schematic blocks, N = 8.
Skews are the divided edge less the detector clock. The probe skews are at trim codes 16 and 31, and the tracked
figures are over the ten cycles before the step.

| Figure | tt | ss | ff |
|---|---|---|---|
| start code (tuning run's two-point code) | 433 (442.27) | 382 (389.64) | 492 (499.99) |
| free-running detuning at the start code (%) | -0.0004 | 0.0106 | 0.0238 |
| lock phase (ring cycles) | 0.1343 | 0.4200 | 0.3309 |
| probe skews at codes 16 and 31 (ps) | 37.28, 17.94 | 61.49, 23.50 | -4.31, -11.70 |
| trim | 31 | 31 | 6 |
| divided cycles a reference cycle | 8.0006 | 7.9997 | 7.9986 |
| code steps that follow their decision | 9 of 9 | 8 of 9 | 8 of 8 |
| mean skew (ps) | 7.8 | 15.9 | 19.5 |
| detuning between the pulses before the step (%) | 0.056 | 0.123 | 0.000 |
| spur (dBc) | -38.44 | -34.26 | -54.59 |
| power (mW) | 9.259 | 7.613 | 11.522 |
| model error after the T/8 step (%) | 9.38 | not run (pull fit) | 39.47 |

On the merged tree, after the model's repair of its ss fit check (doc/notes/model-pull-fit-ss.md), the same bench gave
17.69% at ss and 11.03% at ff, with the same count, trim, mean skew, spur and power at both corners.

At tt and ss the code of equal crossings lies beyond the trim's range, so the estimate ends at code 31 with the
divided edge still late (the pending item trim_search). Before the model's ss fit repair, the model's response at ff
reached 105 ps at the first pulse pair against 167 ps on transistors (39.47%). The ff
run took about 95 ms a time point against 47 ms at tt, and most of the difference is its operating point (see Cost).

## Cost

CPU is user plus system time of every ngspice process, one thread each, on the shared machine.

| Part | tt | ss | ff |
|---|---|---|---|
| tuning, response runs and snapshot (s) | 263 | 217 | 405 |
| transistor run (s) | 805 | 534 | 1662 |
| its time points | 17105 | 14363 | 17502 |
| the bench (s) | 1067 | 751 | 2065 |

The transistor run simulates about 260 ns, of which 42 ns come before tracking. On the tt deck `option bypass=1`
took the run from 790 to 541 s (the same deck before the merge), but it moved the second probe skew from 14.4 to
7.1 ps, the mean skew from 7.4 to 15.0 ps and the spur from -38.3 to -41.2 dBc, so the decks do not take it.

Most of the extra CPU at ff is spent before the first time point. The first 20 ns of the transistor decks of the
runs in Figures were run again with `.option acct` (same decks, stop moved to 20 ns), two runs at once on the shared
machine.

| First 20 ns of the transistor deck | tt | ff |
|---|---|---|
| operating point (s) | 55 | 849 |
| its Newton iterations | 567 | 7555 |
| transient (s) | 47.7 | 69.8 |
| time points (rejected) | 1304 (274) | 1352 (289) |
| Newton iterations a time point | 4.5 | 5.0 |

At ff the operating point with the snapshot's nodes held fails dynamic and true gmin stepping, and source stepping
then finds it. The log shows the whole sequence twice before the first time point. The full ff run less the same
849 s comes to about 46 ms a time point, against 44 ms at tt less 55 s, so the transient itself costs about the
same at both corners.

`.option gminsteps=0` (source stepping only) was tried on the same decks. At tt it found another operating point,
with the detector's latch flipped (early, q and qb) and the divider's retime node c at 1.33 V instead of 1.71 V, and
took 35 s against 64 s in a pair of runs to 30 ns. Over those 30 ns the ph0 crossings moved by under 0.01 ps and the
first probe skew by 0.004 ps, because the aligner's restart and the detector clock overwrite both states. At ff the
second pass failed source stepping and fell back to the transient operating point, which had not finished after 875
s of CPU (more than the default sequence's 849 s) when the run was stopped, so the option saves nothing where the
cost is.

### Start of the divider path

The transistor deck now holds the divider path at its own operating point as well (see Start), so the whole top's
operating point needs no stepping at any corner. The first 4 ps of the tt and ff transistor decks of the runs below
were run again with `.option acct`, with and without the divider path's lines, one run at a time beside the bench
runs.

| First 4 ps of the transistor deck | tt, snapshot held | tt, all held | ff, snapshot held | ff, all held |
|---|---|---|---|---|
| CPU of the deck (s) | 116.3 | 12.3 | 1009.9 | 12.2 |
| operating point's Newton iterations | 567 | 15 | 7555 | 15 |
| divider path's own operating point (s) | | 3.1 | | 6.5 |

At tt every one of the 3946 node voltages of the two operating points agrees within 5 uV, once the nodeset on
det_delay's pol flop copy is in place (without it that latch alone started the other way). At ff the divider, the
aligner and det_delay agree within 31 uV, but the whole top's operating point held the detector's SR latch at its
balanced point (q and qb both at 0.84 V, early at 1.31 V), while the divider path's own operating point resolves it
(q low, early low). The first rise of the detector clock sets that latch, and the probe skews at ff came out the
same to 0.01 ps.

`signoff sim signoff/isovane.toml loop --corner C` with the divider path's start, schematic blocks, N = 8, each run
with about ten other runs on the machine. The tt run of the earlier deck (before) was made at the same time.

| Figure | tt before | tt | ss | ff |
|---|---|---|---|---|
| divided cycles a reference cycle | 8.0006 | 8.0007 | 7.9997 | 7.9985 |
| code steps that follow their decision | 9 of 9 | 9 of 9 | 8 of 9 | 8 of 8 |
| trim | 31 | 31 | 31 | 6 |
| probe skews at codes 16 and 31 (ps) | 37.28, 17.94 | 37.28, 17.94 | 61.49, 23.50 | -4.31, -11.70 |
| mean skew (ps) | 7.8 | 7.6 | 15.9 | 19.5 |
| detuning between the pulses before the step (%) | 0.056 | 0.058 | 0.123 | 0.004 |
| spur (dBc) | -38.44 | -38.39 | -34.26 | -56.84 |
| power (mW) | 9.259 | 9.259 | 7.613 | 11.521 |
| model error after the T/8 step (%) | 30.60 | 30.18 | 17.69 | 5.44 |
| tuning run (s) | 444 | 393 | 295 | 574 |
| divider path's operating point (s) | | 3.1 | 2.8 | 6.5 |
| transistor run (s) | 1020 | 880 | 688 | 986 |
| its time points | 17105 | 17086 | 14363 | 17488 |
| the bench (s) | 1464 | 1276 | 985 | 1567 |

The ss run gave every figure of the earlier ss run and the same 14363 time points. The free-running detuning, lock
phase and start code are the tuning run's and did not change at any corner.

The loop's decisions near zero skew magnify any small change into another run of the integrator's codes. At tt,
where the two starts agree within 5 uV, the run with the divider path's start moved the spur from -38.44 to
-38.39 dBc, the mean skew from 7.8 to 7.6 ps and the model error from 30.60 to 30.18%, with 17086 time points
against 17105. At ff the earlier run gave -54.59 dBc and 11.03% against -56.84 dBc and 5.44% here. The ff run was made
again from a patched copy of the bench in which the detector's latch started at the balanced point of the earlier
operating point (every other node as here, within 31 uV of it). It gave -57.87 dBc and 2.97%, with a count of 7.9986,
8 of 8 steps, trim 6, a mean skew of 19.3 ps and 11.519 mW. So at ff starts that differ by microvolts spread the spur
over -54.6 to -57.9 dBc and the model error over 3.0 to 11.0%, and the count, sign, trim, skew and power hold.
