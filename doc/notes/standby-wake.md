# Wake of the bias and ring with held codes

The standby bench (benches/standby.tcl) is one sign-off bench. It places the blocks of the analog top, flattened with
their wire estimates, and runs five ngspice processes in turn at each corner. The reference runs through 50 ohm with
150 ps edges throughout, and sleep and the bench's logic inputs are driven through 500 ohm with 100 ps edges. Every
transient uses the KLU solver.

| Run | Blocks | Start | Simulated | Figures |
|---|---|---|---|---|
| search | bias, fine DAC, ring core, twelve buffers, replica receivers, pulse generators | awake, ring kicked | 34 ns, four code points | band, fine |
| wake | as search, with the aligner and a copy of the divider's retiming flop on restart | awake, ring kicked; then asleep, ring parked | 16 ns held, then 115 ns with the wake at 5 ns | wake_ns, wake_f_*, replica_wake_error_mv, invert_wake_restarts |
| dac | bias and fine DAC, output held | operating points | three points | the DAC's Norton equivalent for the count |
| count | every block but det_delay, the fine DAC as its Norton equivalent, the divider asleep until 22.5 ns | awake, ring kicked, injection on | 65.5 ns | invert_count_right, invert_early_restarts |
| top | the analog top | power-up asleep, uic | 60 ns, the reference stopped after 45 ns | current_ua, leakage_ua, unparked, powerup_restarts |

## Codes

The search steps band and fine through four points in one transient, so one operating point serves them all: bands
4 and 20, each at a quarter and three quarters of the fine scale. Each point runs 7.5 or 9.5 ns, and its frequency
is the mean of the whole ring cycles after the first 4.5 ns. The period is taken as linear in the band code at each
fine code, and the frequency as linear in the fine code within a band. The band is the slowest that reaches 800 MHz
at mid fine, and the fine code is interpolated there. The wake run fails the bench when the held frequency is more
than 1% from 800 MHz, because the count needs the ring inside the lock range.

## Held frequency and wake

The held frequency is taken from the oscillator awake from its operating point at the held codes, where the fine
DAC's filter node sits at the base mirror's level. It is the mean of the whole cycles of s1p against s1n over the
last 6 ns of a 16 ns run, which must agree with the 6 ns before it within 0.05%. The same process then starts the
oscillator from its operating point asleep with the ring nodes parked, which is the state after a long sleep, and
sleep falls at 5 ns. The bench checks that the ring nodes, the rail and vbn are parked at the wake.

wake_ns is the time from the wake to the first cycle after which every cycle stays within 0.3% of the held
frequency. When the ring ends the run outside that band, wake_ns is printed as the run's 110 ns after the wake, a
bound that fails the row, and wake_in_run reads 0. wake_to_woken_ns is the same time against the mean frequency of the
last 10 ns of the run, which is what the bench reported as the wake before the held frequency was taken awake. The
wake_f figures are the detuning from the held frequency at 10 to 100 ns after the wake (-100 before the ring starts),
from which the model's relock run takes its curve.

At every corner the woken ring ends the run fast of the held frequency, because the fine DAC's filter keeps the level
that its wake bypass left for about 2 us (the note "Woken ring held off its frequency by the fine DAC's filter").

The replica supply is compared on its mean over the last reference period of each run: replica_wake_error_mv is its
level 105 to 115 ns after the wake less its level at the end of the awake run.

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

The search and count runs take `option bypass=1`. In the search it moved the frequencies by up to 0.07%, and in a
count run at tt with the load at 22.5 ns it moved the sample lead from 297.7 to 304.8 ps and the worst spacing from
8.0018 to 7.9967 ring periods, while saving a quarter of the CPU. In the wake run it moved the wake to the woken
level from 75.2 to 66.7 ns at tt, so the wake run goes without it.

## Supply current asleep

The top run powers the analog top up asleep with the reference running. current_ua is the mean supply current over
25 to 45 ns, two whole reference periods. The reference then stops low after its falling edge at 47 ns, and
leakage_ua is the mean over 50 to 60 ns. The current asleep is still falling there (0.66 uA over 50 to 55 ns and
0.57 uA over 55 to 60 ns at tt), so leakage_ua reads less than the former separate run with the reference held low
from power-up, which averaged 25 to 45 ns (1.106 against 0.614 uA at tt).

## Results

Figures from `signoff sim signoff/isovane.toml standby --corner C` on the schematic blocks, one corner at a time with
nine to eleven other single-thread jobs on the eight cores.

| Figure | tt | ss | ff |
|---|---|---|---|
| band, fine code | 7, 468 | 2, 415 | 14, 431 |
| held frequency (MHz) | 805.32 | 802.29 | 804.11 |
| woken frequency, last 10 ns (MHz) | 810.28 | 807.97 | 809.68 |
| woken against held (%) | 0.62 | 0.71 | 0.69 |
| wake_ns (bound, the ring ends the run outside 0.3%) | 110 | 110 | 110 |
| wake_to_woken_ns | 75.18 | 93.78 | 56.20 |
| first ring cycle after the wake (ns) | 19.16 | 28.31 | 14.06 |
| detuning at 20, 30, 40, 50, 60, 80, 100 ns (%) | -44.5, -69.3, -26.7, -6.6, -1.1, 0.43, 0.62 | -100, -48.5, -62.2, -41.1, -16.3, -1.05, 0.66 | -78.8, -28.9, -4.7, -0.62, 0.70, 0.70, 0.68 |
| replica_wake_error_mv | -17.8 | -68.4 | -9.8 |
| fine DAC's Norton equivalent: supply (V), current (mA), resistance (ohm) | 1.339, 1.702, 2194 | 1.255, 1.402, 2641 | 1.371, 1.964, 2046 |
| pol, div_invert loaded | 1, 0 | 1, 0 | 1, 0 |
| restart (ns), worst spacing (ring periods), sample lead (ps) | 32.88, 8.0025, 293.9 | 33.07, 8.0029, 207.1 | 32.73, 8.0048, 321.3 |
| invert_count_right, invert_foreign_restarts | 1, 0 | 1, 0 | 1, 0 |
| current_ua, leakage_ua | 6.686, 0.614 | 7.422, 1.628 | 6.704, 0.364 |
| CPU of search, wake, dac, count, top (s) | 42, 178, 3, 106, 30 | 36, 137, 2, 82, 28 | 57, 207, 3, 130, 33 |
| CPU of the bench, one core (s) | 359 | 284 | 429 |

The former form gave the same wake figures within 0.01% and 0.1 ns, although ss and ff now choose a fine code one
step lower, and took 372, 324 and 482 s of one core with about eight runs sharing the machine. The restart comes 5 ns
sooner with the count run's earlier first pulse, and the sample lead moved from 301.9, 205.8 and 346.3 ps with the
DAC's Norton equivalent. The note "Standby bench CPU" compares the two forms in the same state of the machine.

## Earlier forms

Before this form the bench ran a band search of seven operating points, a 185 ns wake whose held frequency was the
mean of its last 30 ns, and a 190 ns wake of every block but det_delay with div_invert held at 1, and took 935 to
about 1400 s of one core a corner. On the first-cut blocks the bias set the curve: vbn stayed near 0 V for about 5 ns
after the wake, reached its level at about 20 ns, overshot by 7% and settled with a time constant of about 9 ns.
With the temperature-flat bias and its 1 pF on gy the ring starts sooner, but its detuning rings with a period of
about 20 ns, which a dead time and one exponential do not describe.
