# Kicks at the measured crossing

The impulse sensitivity run kicks s1p with Gaussian current pulses of 2% of a cycle in width, and times the ring by
the rising crossings of s1p. The first fit took every crossing before a kick's centre as settled before the kick.
A kick centred within a few widths after a crossing had already delivered part of its charge when the node crossed,
so that crossing carried part of the step and the step was split between two fits. The null kicks did not show it,
because they sit away from the crossing.

The waveforms of the runs below were fitted again with and without a guard that leaves out every crossing less
than 0.1 cycle before a kick (five widths, where the Gaussian has delivered e^-25 of its charge). Both fits are the
joint fit of the budget, and the earlier figures are from the fit of that time, one kick at a time. Schematic blocks,
N = 8, one `signoff sim` run a corner of a command bench that calls
`python3 model/noise_budget.py --corner C --out "$SIGNOFF_DIR"`, 4 cycles between kicks.

| Figure (rad/fC) | ss, earlier fit | ss, no guard | ss, guard | tt, earlier fit | tt, no guard | tt, guard |
|---|---|---|---|---|---|---|
| rms of the ISF | 0.00191 | 0.00192 | 0.00199 | 0.00152 | 0.00157 | 0.00173 |
| mean of the ISF | 0.00111 | 0.00116 | 0.00120 | 0.00078 | 0.00087 | 0.00102 |
| null kicks, of the rms | 8%, 11% | 5%, 5% | 7%, 5% | 0.5% | 27%, 15% | 2%, 1% |

The earlier figures were low by 4% at ss and 12% at tt in rms, and by 8% and 24% in the mean, which sets the ring's
flicker part. The ring's own thermal and flicker parts of the jitter scale with them. The supply part, which sets
the total, does not depend on the ISF.

With 3 cycles between kicks and no guard, the null kicks of a run at ss reached 42% of the rms, and the budget
stopped. With the guard the same waveforms give 1% and 4.5%, an rms of 0.00204 and a mean of 0.00123 rad/fC, within
3% of the guarded fit of the 4-cycle run at ss.
