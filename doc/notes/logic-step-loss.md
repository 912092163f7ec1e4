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

## Attempts and status

The logic was not changed. Detection within 130 cycles of this step needs a different rule in the architecture, for
example no tolerance on a count whose boundaries are sampled away from the divided edge, or a mismatch of two edges
over 128 cycles. The case stays in the bench, with its limit and step, and fails until the rule is settled.

Figures are from the model, logic bench at tt, `signoff sim signoff/isovane.toml logic --corner tt --out
build/logic_new` (158 s CPU for the bench), and from a rerun of its standby deck (42 s) that also saved the ring
phase, the decision and div_out, with a copy of the logic that printed each window's count. Decisions were read 0.3 ns
before each reference edge.
