# Relock after a wake with a temperature shift

The logic bench puts the locked loop to sleep, shifts the die by 5 C (0.5% of the ring frequency at the model's
0.1% a degree, the architecture's 0.05% a degree over 10 C) and wakes it with the codes held. The specification asks
for lock within 50 reference cycles of the wake. Counted from sleep_req falling, the model with the logic relocked in:

| Attempt | Model | Warmed by 5 C | Cooled by 5 C |
|---|---|---|---|
| 1 | pull 0.06 ring cycles an edge (0.75% lock range at N = 8), untuned wake curve | 54 cycles | 51 cycles |
| 2 | pull 0.12 (1.5%, the specification's lock range) | 52 cycles | 50 cycles |

In attempt 2 the cycles go to the sleep_req synchroniser and the step out of sleep (3), the wake wait (10), pull-in,
restart and settle (7), the slew of the held code by 11 LSB at 2 LSB a cycle (6), four reversals down to the 1/8 LSB
gear (10), and the two lock windows of 8 cycles after the last gear change (16). The architecture's wake budget of
43 cycles gives acquisition and windows 26 cycles, and leaves out the synchroniser. The phase of the injected ring
lags the code, so the first reversal overshoots by 4 LSB, and the gear changes take 10 cycles where the budget
allowed about 4.

Not fixed. The wake wait is the model's wake time to within 0.3%, and the gear schedule, the lock rule and the pull-in
and restart steps are the architecture's. The bench keeps the 50-cycle check, which fails for the warmed wake, and the
figure is from the model with its untuned wake curve (wake_step 0.3, wake_tau 20 ns), which the standby bench's
transistor wake is to replace.
