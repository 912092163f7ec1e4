# Late loss of lock after a frequency step

The logic bench steps the die's temperature while the loop is locked and expects the logic to declare the loss within
130 reference cycles and then relock. The step cases move the ring by 2% (step2), 3% (standby_step) and 5% (step5)
at N = 8, against the 1.5% lock range that the bench's pull of 0.12 ring cycles a reference edge holds. Under the
architecture's first loss rules the logic declared the 3% step lost 185 cycles after it, and the 2% step stayed late
after the first fix. The count of div_out is now sampled on both reference edges, and every step case is declared
lost within 130 cycles.

## What the ring does

After the standby case's 3% step (model, under the first rules), with 0.24 ring cycles of drift a reference cycle
against a pull of at most 0.12, the phase slips at about sqrt(0.24^2 - 0.12^2) = 0.21 ring cycles a reference cycle,
or 13 ring cycles in 64. Tracking moved the fine code by only 4 LSB and the detuning stayed near 2.9%, so the slip
stayed near that rate until the recalibration.

| Cycles after the step | Ring slip (ring cycles) | Divided cycles | Fine code | Detuning |
|---|---|---|---|---|
| 0 to 64 | 12.65 | 1.58 | 402 to 398 | 2.97 to 2.88% |
| 64 to 128 | 12.89 | 1.61 | 398 to 400 | 2.88 to 2.92% |

The divided edge passes the detector's zero once every 40 cycles, so the decisions come in runs of 20 or 21 (runs
after the step: 20, 21, 20, 20, 20, 20, 20, 20, 20). A run of 64 equal decisions needs a slip slower than one divided
cycle in 128 reference cycles and never occurs here. The 2% step slips more slowly. Tracking at the 1/4 LSB gear
holds its detuning at 1.7 to 1.96%, the beat slips about 0.08 ring cycles a reference cycle, and the decisions change
sign every 45 to 50 cycles.

## Count windows of the first rules

The count ran in 64-cycle windows back to back while locked, and a window declared a mismatch only beyond one edge
either way, because a divided edge near the sampling reference edge can fall on either side of the synchroniser. A
slip of 1.6 divided cycles in a window was therefore read as one or two, depending on where the divided edge lay
against the two boundary samples. In the 3% run the divided edge sat within 2 ns of the reference edges at the
boundaries, and the counts the logic took were:

| Window (cycles from the step) | Edges counted | Against | Result |
|---|---|---|---|
| -12 to 52 | 65 | 64 | within one edge |
| 53 to 117 | 65 | 64 | within one edge |
| 118 to 182 | 66 | 64 | mismatch, tracking left at 183 |

Such a window declares the loss with certainty only when the slip reaches two divided cycles in 64 reference cycles.
The counter also left one reference cycle uncounted between windows.

## First fix: signed count across windows

The slip count kept the signed count error across windows, as the architecture's loss rule asks. Each cycle in lock
it added the edges counted less one, kept the sums of the current 64-cycle window and of the two before it, and
declared loss in the cycle their total reached two edges either way. The windows followed each other without the
uncounted cycle. The first flop of the synchroniser sampled on the falling reference edge, half a cycle from the
divided edge of the model's locked ring, so two edges of error appeared after 1.5 divided cycles of slip.

Logic bench, model, `signoff sim signoff/isovane.toml logic --out build/full4`: the 3% step was lost after 60 cycles
and the 5% step after 34, but the 2% step after 140. At 0.08 ring cycles a reference cycle, 1.5 divided cycles (12
ring cycles) take about 140 cycles.

## Second fix: count sampled on both reference edges

A one-edge threshold on the falling-edge sampler would catch the 2% step after half a divided cycle, but it is safe
only where the locked divided edge sits half a cycle from that sampler. That holds in the model, whose logic clock
rises at the injection. In the transistor top the pulses fire on the reference's falling edge, and the reference
buffer gives the logic its clock without inversion. The skew bench's stage times (schematic, N = 8, trim code 16, in
the design note "Detector clock 500 ps behind the divided edge", section Stage times over corners) put div_out
1089.6 ps after the falling reference edge at tt, 1474.5 ps at ss and 799.2 ps at ff. The falling sample therefore
comes 0.8 to 1.5 ns ahead of the locked divided edge, and the logic's clock tree delays it further toward that edge,
so on silicon its sampling phase could declare loss on a one-edge rule. The falling-edge sampling does not remove the
one-edge ambiguity in lock in general.

Counting the falling edge of div_out as well would halve the slip the rule needs, but it needs a second Gray counter
in the div_out domain, and the spacing of its reads from the first depends on the divider's duty cycle. Sampling the
one Gray count on both reference edges gives the same two reads a divided cycle from one counter. The slip count
adds, each cycle, the edges counted less one by each of the two synchronisers, and keeps the three windows and the
threshold of two in one direction as before.

The rule holds at any position of the locked divided edge. An edge that stays on one sampling edge moves only that
synchroniser's count, by one at most over the span, while the other synchroniser is half a cycle away and reads it
exactly, so the synchroniser's own sampling uncertainty never reaches two. A slipping edge is read as two once it
has crossed both sampling edges, after at least half and at most one divided cycle in either direction (4 to 8 ring
cycles at N = 8, against 12 for the first fix). At the 2% step's slip rate one divided cycle takes about 95 cycles.
A whole added or missing divided edge is read by both synchronisers, so it is a loss in the cycle it is read.

## Results

Logic bench, model, `signoff sim signoff/isovane.toml logic --out build/full5`:

| Case | Step | Lost after | Relock |
|---|---|---|---|
| step2 | 20 C, 2% | 42 cycles | 76 cycles after the step, from the override codes for the new temperature |
| standby_step | 30 C, 3% | 41 cycles | by counting, at band 20 |
| step5 | 50 C, 5% | 12 cycles | 48 cycles after the step, from the override codes |

In the model the locked divided edge sits on the rising sampling edge, so the 2% step is read near the best case. To
find the worst case the step case's deck was run with div_out's bridge into the logic delayed by 0 to 4.8 ns, or the
logic clock's bridge delayed by 0.3 to 4.9 ns, which moves the divided edge against both sampling edges over a whole
reference cycle in 16 positions. The deck was edited outside the bench for this study, with the same logic. Lock held
from its declaration to the step at every position. Every other check passed too, except at one position of the -2%
step (logic clock 4.1 ns late), where the relock from the override codes did not come within the 7 us run. The
logic with the first fix's counter does the same there, and its loss came after 193 cycles.

| Step | Lost after, bench position | Lost after, least and most over 16 positions |
|---|---|---|
| +2% (20 C) | 42 cycles | 37 to 97 cycles |
| -2% (-20 C) | not in the bench | 51 to 99 cycles |
| +3% (30 C) | not in the bench | 20 to 36 cycles |
| +5% (50 C) | 12 cycles | 12 to 23 cycles |

The standby case was run the same way at 9 positions (div_out 0, 1.5, 2.5, 3.5 or 4.8 ns late, or the logic clock
4.1, 2.6, 1.1 or 0.2 ns late). Lock was never lost outside the sleeps and the step, through the two 1000-cycle holds
after the wakes and the 250 cycles of lock before the first sleep. With div_out 4.8 ns late the locked divided edge
lies on the falling sampling edge, and that synchroniser's count alternated by one edge in lock. The 3% step was lost after 28 to 42 cycles. With the logic
clock 4.1 and 2.6 ns late the wakes relocked in up to 52 cycles, because the logic's whole wake sequence moves
against the model's ring. The counter of the first fix gives the same 52 and 50 cycles at 2.6 ns.

The model bench at tt (`signoff sim benches/blocks.toml model --corner tt --out build/model_tt`, model fitted to the
schematic blocks, lock range 2.825%) ran its three -40 to 125 C ramps with this counter. Every ramp held lock, with
0.077%, 0.060% and 0.061% of largest detuning at N = 6, 7 and 8, and the wakes relocked in 44 and 47 cycles. The run
took 929 s of CPU (804 s user, 125 s system).
