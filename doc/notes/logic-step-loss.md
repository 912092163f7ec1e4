# Late loss of lock after a frequency step

The logic bench's standby_step case steps the die by 30 C at 27 us, which moves the ring 3% at N = 8, twice the
lock range that the bench's pull of 0.12 ring cycles a reference edge holds. The case expects loss within 130 cycles,
by 64 equal decisions or by the second count window after the step. The logic declared it 185 cycles after the step
(186 with the earlier binary trim in the model), so the check fails. The logic follows the architecture's loss rules,
and the delay comes from those rules at this step size.

## What the ring does

With 0.24 ring cycles of drift a reference cycle against a pull of at most 0.12, the phase slips at about
sqrt(0.24^2 - 0.12^2) = 0.21 ring cycles a reference cycle, or 13 ring cycles in 64. Tracking moved the fine code by
only 4 LSB and the detuning stayed near 2.9%, so the slip stayed near that rate until the recalibration.

| Cycles after the step | Ring slip (ring cycles) | Divided cycles | Fine code | Detuning |
|---|---|---|---|---|
| 0 to 64 | 12.65 | 1.58 | 402 to 398 | 2.97 to 2.88% |
| 64 to 128 | 12.89 | 1.61 | 398 to 400 | 2.88 to 2.92% |

The divided edge passes the detector's zero once every 40 cycles, so the decisions come in runs of 20 or 21 (runs
after the step: 20, 21, 20, 20, 20, 20, 20, 20, 20). A run of 64 equal decisions needs a slip slower than one divided
cycle in 128 reference cycles and never occurs here.

## What the count windows read

The count runs in 64-cycle windows back to back while locked, and a window declares a mismatch only beyond one edge
either way, because a divided edge near the sampling reference edge can fall on either side of the synchroniser. A
slip of 1.6 divided cycles in a window is therefore read as one or two, depending on where the divided edge lies
against the two boundary samples. In this run the divided edge sat within 2 ns of the reference edges at the
boundaries, and the counts the logic took were:

| Window (cycles from the step) | Edges counted | Against | Result |
|---|---|---|---|
| -12 to 52 | 65 | 64 | within one edge |
| 53 to 117 | 65 | 64 | within one edge |
| 118 to 182 | 66 | 64 | mismatch, tracking left at 183 |

A window declares the loss with certainty only when the slip reaches two divided cycles in 64 reference cycles (16
ring cycles at N = 8, a net slip of 0.25 ring cycle a reference cycle). Between one divided cycle in 128 and two in
64 neither rule is certain, and each window catches the slip with a chance of about the fractional part of the
divided slip. The 3% step falls in that band at the bench's pull. A 130-cycle bound holds for slips of at least two
divided cycles a window, that is a step of about 3.5% or more at this pull.

The counter also leaves one reference cycle uncounted between windows (a window of 64 cycles every 65), which does
not change the reading above.

## Fix

The count check now keeps the signed count error across windows, as the architecture's loss rule asks (DR28). The
slip count adds, each cycle in lock, the edges counted less one, keeps the sums of the current 64-cycle window and
of the two before it, and declares loss in the cycle their total reaches two edges either way. The total covers one
span of counts with two ends, so the synchroniser's sampling phase can move it by one edge at most. The windows also
follow each other without the uncounted cycle.

The first flop of the synchroniser now samples on the falling reference edge. A locked divided edge sits near the
rising edge, so the count at the start of the span is exact, and two edges of error appear after 1.5 divided cycles
of slip in either direction. Sampled on the rising edge, the same count needed nearly two divided cycles when the
ring ran fast, as in the table above.

## Results

Logic bench at tt, model, `signoff sim signoff/isovane.toml logic --out build/full4`:

| Case | Step | Lost after | Relock |
|---|---|---|---|
| step2 | 20 C, 2% | 140 cycles | 174 cycles after the step, from the override codes for the new temperature |
| standby_step | 30 C, 3% | 60 cycles | by counting, at band 20 |
| step5 | 50 C, 5% | 34 cycles | 71 cycles after the step, from the override codes |

The 2% step still misses the bench's 130 cycles. At the bench's pull (lock range 1.5%) a 2% step slips at about
0.013 divided cycles a cycle, and tracking at the 1/4 LSB gear lowers the detuning to between 1.7 and 1.96% while
the decisions run one way for about 45 cycles, so the slip reaches 1.5 divided cycles only after 140 cycles. The
decisions change sign every 45 to 50 cycles and never reach 64 in a row. A count of two edges cannot be certain of a
slip of less than one divided cycle, so a step this close to the lock range is caught after 1.5 divided cycles at
best. DR28 judged the step against the model's 2.8% lock range, inside which a 2% step holds lock. The case stays in
the bench with its 130-cycle limit.
