# Wake of the bias and ring with held codes

The standby bench (benches/standby.tcl) wakes the oscillator on transistors with its codes held: the bias, the fine
DAC, the ring core with its replica supply, the twelve phase and tap buffers, the replica receivers and the pulse
generators, taken from the analog top with its wire estimates, with the reference running through 50 ohm and injection
off. A short search in the same ngspice process picks the band and fine code for 800 MHz. The ring then starts asleep
from its operating point with sleep held high, and sleep falls at 5 ns through 500 ohm with a 100 ps edge. The ring's
frequency is taken cycle by cycle from the rising zero crossings of s1p against s1n, and the held frequency is the
mean of the last 30 ns of the run, which must agree with the 30 ns before it within 0.05%.

The figures below come from `signoff sim` of the standby bench at each corner, on the first-cut schematic blocks
(before the temperature-flat bias, the thermometer DAC and the redrawn detector path).

| Figure | tt | ss | ff |
|---|---|---|---|
| band, fine code | 8, 245 | 6, 225 | 13, 241 |
| held frequency (MHz) | 804.18 | 804.74 | 803.35 |
| first ring cycle after the wake (ns) | 24.0 | 33.3 | 17.4 |
| wake to within 0.3% of the held frequency (ns) | 73.8 | 93.6 | 59.1 |
| detuning at 30, 40, 60, 80 ns (%) | 31.3, 8.6, 1.1, 0.17 | -100, 16.4, 2.4, 0.63 | 13.0, 3.4, 0.28, -0.01 |
| replica supply within 5 mV, period means (ns) | 90 | 140 | 70 |

The same bench, run by `signoff sim` on the redrawn blocks (the temperature-flat bias with its 1 pF on gy, the
thermometer DAC, the redrawn replicas and detector path):

| Figure | tt | ss | ff |
|---|---|---|---|
| band, fine code | 7, 224 | 2, 182 | 15, 257 |
| held frequency (MHz) | 804.38 | 800.18 | 802.71 |
| first ring cycle after the wake (ns) | 13.4 | 19.9 | 9.2 |
| wake to within 0.3% of the held frequency (ns) | 71.0 | 98.7 | 65.4 |
| detuning at 20, 30, 40, 50, 60, 80 ns (%) | 54.6, -11.2, 7.9, -2.1, 1.1, 0.12 | 52.6, 43.8, 1.8, -6.4, 2.7, -0.50 | -15.2, 15.3, 1.4, -1.7, -0.07, -0.08 |
| replica supply within 5 mV, period means (ns) | 90 | 120 | 70 |

Before its 1 pF capacitor on gy the temperature-flat bias oscillated after the wake and no wake time existed (the note
on the temperature-flat bias oscillating after a wake). With it, the ring starts sooner but its detuning rings with a
period of about 20 ns, which the model's curve of a dead time and one exponential does not describe, and at ss it
settles 1.3 ns inside the 100 ns budget.

On the first-cut blocks the bias sets the curve. Its output vbn stays near 0 V for about 5 ns after the wake, reaches
its level at about 20 ns and overshoots by 7%, and then settles with a time constant of about 9 ns. The DAC's base
mirror does not conduct until vbn passes about 0.5 V, and then follows the overshoot, so the ring starts about 60%
fast and its detuning decays with vbn's (9.7% at 40 ns with vbn 1.8% high, 1.3% at 60 ns with vbn 0.2% high). vbn
carries the gates of every mirror of the bias current, about 590 units of 0.5 by 1 um, some 2.6 pF of gate, against a
30 uA diode in the beta multiplier's loop. The replica supply follows the ring's rail with a slower tail: its 20 pF
settles through the pass device at the bleed current.

The ring's wake is inside the architecture's 10 reference cycles at every corner on both sets of blocks, with the
least margin at ss. The replica supply is not: at ss it is still more than 5 mV from its level 100 ns after the wake
and settles at 140 ns (120 ns on the redrawn blocks), so the first pulses after the wake wait are timed by replicas on
a low supply. The bench prints that time (replica_wake_ns) but holds no row on it. The model's relock run takes the
curve from the wake_f figures, which are printed at 10, 20, 30, 40, 50, 60, 80, 100 and 150 ns (-100 means the ring
has not started).

An operating point taken with the search runs' initial conditions held on the ring nodes leaves the gated rail charged
to about 0.6 V at the wake, and a start from zero with uic leaves the bias start-up node low, which delays the ring by
20 ns. The bench therefore holds the ring nodes at their parked level for the wake run's operating point, which is the
state after a long sleep, and checks the parked nodes, the rail and vbn at the wake.

The bench takes 222 s of one core at tt, 194 s at ss and 362 s at ff on the first-cut blocks, and 327, 344 and 417 s
on the redrawn ones, against the architecture's 2 minutes. The wake deck (search and wake, 9500 to 11800 time points)
takes 153 to 358 s of it, and the top asleep 35 to 57 s. The ring needs about 50 time points a nanosecond, and the
wake run lasts 180 ns so that even at ss the ring holds its frequency for two 30 ns windows after it has settled.
