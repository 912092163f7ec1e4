# Wake of the bias and ring with held codes

The standby bench (benches/standby.tcl) is one sign-off bench. It places the blocks of the analog top, flattened with
their wire estimates, and runs five ngspice processes in turn at each corner. The reference runs through 50 ohm with
150 ps edges throughout, and sleep and the bench's logic inputs are driven through 500 ohm with 100 ps edges. Every
transient uses the KLU solver.

| Run | Blocks | Start | Simulated | Figures |
|---|---|---|---|---|
| search | bias, fine DAC, ring core, twelve buffers, replica receivers, pulse generators | awake, ring kicked | 34 ns, four code points | band, fine |
| refine | as wake | awake, ring kicked | 16 ns | the refined fine code |
| wake | as search, with the aligner and a copy of the divider's retiming flop on restart | awake, ring kicked; then asleep, ring parked | 16 ns held, then 160 ns with the wake at 5 ns | wake_ns, wake_f_*, replica_wake_error_mv, invert_wake_restarts |
| dac | bias and fine DAC, output held | operating points | three points | the DAC's Norton equivalent for the count |
| count | every block but det_delay, the fine DAC as its Norton equivalent, the divider asleep until 22.5 ns | awake, ring kicked, injection on | 65.5 ns | invert_count_right, invert_early_restarts |
| top | the analog top | power-up asleep, uic | 60 ns, the reference stopped after 45 ns | current_ua, leakage_ua, unparked, powerup_restarts |

## Codes

The search steps band and fine through four points in one transient, so one operating point serves them all: bands
4 and 20, each at a quarter and three quarters of the fine scale. Each point runs 7.5 or 9.5 ns, and its frequency
is the mean of the whole ring cycles after the first 4.5 ns. The period is taken as linear in the band code at each
fine code, and the frequency as linear in the fine code within a band. The band is the slowest that reaches 800 MHz
at mid fine, and the fine code is interpolated there. The band capacitors whose switches change between the points
cannot start at their settled plate levels, so the search reads the ring up to 1% slow. A held run at the searched
codes, with the plates settled, refines the fine code along the mean relative fine slope of the two bands. The wake
run fails the bench when the held frequency is more than 1% from 800 MHz, because the count needs the ring inside
the lock range.

## Held frequency and wake

The held frequency is taken from the oscillator awake from its operating point at the held codes, where the fine
DAC's filter node sits at the base mirror's level, with the off band capacitors' floating plates started where a long
run leaves them. It is the mean of the whole cycles of s1p against s1n over the
last 6 ns of a 16 ns run, which must agree with the 6 ns before it within 0.05%. The same process then starts the
oscillator from its operating point asleep with the ring nodes parked, which is the state after a long sleep, and
sleep falls at 5 ns. The bench checks that the ring nodes, the rail and vbn are parked at the wake.

wake_ns is the time from the wake to the first cycle after which every cycle stays within 0.3% of the held
frequency. When the ring ends the run outside that band, wake_ns is printed as the run's 155 ns after the wake, a
bound that fails the row, and wake_in_run reads 0. wake_to_woken_ns is the same time against the mean frequency of the
last 10 ns of the run, which is what the bench reported as the wake before the held frequency was taken awake. The
wake_f figures are the detuning from the held frequency at 10 to 100 ns after the wake (-100 before the ring starts),
from which the model's relock run takes its curve.

The fine DAC's wake bypass lets go of its filter 58 to 122 ns after the wake, and the run lasts until well after
that, so the woken level includes what the release leaves on the filter (the note "Woken ring held off its frequency
by the fine DAC's filter"). The bench fails when the release comes less than 20 ns before the run ends.

The replica supply is compared on its mean over the last reference period of each run: replica_wake_error_mv is its
level over the last 10 ns of the wake run less its level at the end of the awake run.

## Divider count with div_invert held at 1

The count run starts awake with injection on, so the ring locks from the second pulse, and every node that the wake
run's awake operating point shares with it is held at its value there while the operating point is solved (the note
"Count run started on a second operating point at ff"). The reference starts low, as in the other runs, but its first high phase lasts 1.8 ns, so the first
pulse fires 2.7 ns into the run. A reference that is high at the operating point leaves restart high there. A bench
register standing in for the logic holds div_invert at 1 until 27.5 ns, after three pulses, as the sequencer waits,
and loads it there with the inverse of pol. The bench fails when pol changes in the 21 ns before the load, because
the sequencer loads it only after three reads in a row agree. div_align is high from 27.5 to 37.5 ns, so the
aligner's restart follows on the next pulse. The divider's clock at 800 MHz costs as much CPU as the rest of the
run, so the bench holds the divider's own sleep pin high until 22.5 ns, four tap periods before the load, so the tap
change at the load reaches a running divider. The restart clears whatever the divider counted before it. det_delay
is left out, the detector's clock is held low, and the detector is only the divider's load.

The count's figures do not depend on the fine DAC, which is a third of the deck's devices, so the ring's virtual
supply is fed by the DAC's Norton equivalent. Its current and output resistance are fitted to the output of the bias
and DAC at the held code, solved with the output held at the ring's mean supply over the last 6 ns of the held run
and 50 mV either side. At tt the Norton equivalent moved the sample lead from 301.9 to 295.5 ps and the worst spacing
from 7.9952 to 7.9996 ring periods, in a run that kept the former timing.

The count is right when every divided edge after the restart and three ring periods follows the one before by eight
ring periods, and its clocking edge of the counted tap rose within half a ring period before the aligner sampled the
tap. At least three such edges are needed. invert_foreign_restarts adds the restarts of the wake run, where
div_align stays low, to those of the count run before div_align rises.

The count run takes `option bypass=1`. In a count run at tt with the load at 22.5 ns it moved the sample lead from 297.7 to 304.8 ps and the worst spacing from
8.0018 to 7.9967 ring periods, while saving a quarter of the CPU. In the wake run it moved the wake to the woken
level from 75.2 to 66.7 ns at tt, so the wake run goes without it. The search goes without it too, because with it
and KLU the operating point at ff settled with the bias off and the DAC's wake one-shot half on once the fine DAC
carried its wake dummy, and the search read the ring up to 24% fast.

## Supply current asleep

The top run powers the analog top up asleep with the reference running. current_ua is the mean supply current over
25 to 45 ns, two whole reference periods. The reference then stops low after its falling edge at 47 ns, and
leakage_ua is the mean over 50 to 60 ns. The current asleep is still falling there (0.66 uA over 50 to 55 ns and
0.57 uA over 55 to 60 ns at tt), so leakage_ua reads less than the former separate run with the reference held low
from power-up, which averaged 25 to 45 ns (1.106 against 0.614 uA at tt).

## Results

Figures from `signoff sim signoff/isovane.toml standby --corner C` on the schematic blocks, the three corners at once
with three to six other single-thread jobs on the eight cores.

| Figure | tt | ss | ff |
|---|---|---|---|
| band, searched fine code, refined fine code | 7, 468, 434 | 2, 412, 382 | 14, 432, 410 |
| ring at the searched codes, plates settled (MHz) | 808.47 | 806.67 | 806.02 |
| held frequency (MHz) | 800.32 | 799.73 | 799.98 |
| fine DAC's bypass release after the wake (ns) | 83.82 | 121.71 | 58.51 |
| woken frequency, last 10 ns (MHz) | 800.06 | 799.24 | 801.12 |
| woken against held (%) | -0.032 | -0.061 | 0.143 |
| wake_ns | 69.92 | 92.42 | 59.14 |
| wake_to_woken_ns | 67.42 | 92.42 | 54.15 |
| first ring cycle after the wake (ns) | 19.60 | 28.90 | 14.26 |
| detuning at 20, 30, 40, 50, 60, 80, 100 ns (%) | -49.6, -67.6, -31.7, -7.6, -1.2, 0.05, -0.03 | -100, -52.3, -63.2, -39.1, -15.4, -1.54, 0.04 | -80.1, -27.1, -6.6, -0.78, 0.29, 0.13, 0.14 |
| replica_wake_error_mv | -18.0 | -48.0 | -10.5 |
| fine DAC's Norton equivalent: supply (V), current (mA), resistance (ohm) | 1.335, 1.681, 2246 | 1.251, 1.385, 2709 | 1.369, 1.948, 2070 |
| pol, div_invert loaded | 1, 0 | 1, 0 | 1, 0 |
| restart (ns), worst spacing (ring periods), sample lead (ps) | 32.88, 8.0025, 227.7 | 33.07, 8.0040, 169.5 | 32.73, 8.0021, 271.6 |
| invert_count_right, invert_foreign_restarts | 1, 0 | 1, 0 | 1, 0 |
| current_ua, leakage_ua | 6.691, 0.617 | 7.428, 1.630 | 6.708, 0.366 |
| CPU of search, refine, wake, dac, count, top (s) | 18, 12, 80, 1, 26, 11 | 17, 10, 56, 2, 21, 10 | 25, 15, 87, 2, 40, 9 |
| CPU of the bench, one core (s) | 148 | 115 | 178 |

The count run now starts with the plates settled too, and at the refined code, which moved the sample lead from
293.9, 207.1 and 321.3 ps. The note "Standby bench CPU" compares earlier forms in the same state of the machine.

## Earlier forms

Before this form the bench ran a band search of seven operating points, a 185 ns wake whose held frequency was the
mean of its last 30 ns, and a 190 ns wake of every block but det_delay with div_invert held at 1, and took 935 to
about 1400 s of one core a corner. On the first-cut blocks the bias set the curve: vbn stayed near 0 V for about 5 ns
after the wake, reached its level at about 20 ns, overshot by 7% and settled with a time constant of about 9 ns.
With the temperature-flat bias and its 1 pF on gy the ring starts sooner, but its detuning rings with a period of
about 20 ns, which a dead time and one exponential do not describe.
