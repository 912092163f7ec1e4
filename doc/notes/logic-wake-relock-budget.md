# Relock after a wake against the wake budget

The logic bench's standby case wakes the locked loop after the die warmed by 5 C (0.5% of the ring frequency) and
again after it cooled back, with the codes held, and asks for lock within 50 reference cycles of sleep_req falling.
The first two attempts are in the design note "Relock after a wake with a temperature shift". The third ran the same
case with the 10-bit fine code, the integrator's steps of 4 down to 1/4 LSB (the same steps in frequency), and the
model's divider restart taken modulo the ratio (the design note "Divider restart after a long free run").

| Attempt | Model and logic | Warmed by 5 C | Cooled by 5 C |
|---|---|---|---|
| 1 | pull 0.06 ring cycles an edge, nine-bit code | 54 cycles | 51 cycles |
| 2 | pull 0.12, nine-bit code | 52 cycles | 50 cycles |
| 3 | pull 0.12, 10-bit code, restart modulo the ratio | 52 cycles | 52 cycles |

In attempt 3 the warmed wake spends its cycles as follows, counted on the reference edges after sleep_req falls.

| Step | Edges | Cycles |
|---|---|---|
| sleep_req synchroniser and the step out of sleep | 1 to 3 | 3 |
| wake wait, written as 10 by the bench | 4 to 13 | 10 |
| pull-in, restart and settle, to the first integrator update | 14 to 21 | 8 |
| slew of 20 LSB at 4 LSB a cycle, to the first reversal | 22 to 27 | 6 |
| three more reversals, down to the 1/4 LSB gear | 28 to 36 | 9 |
| two lock windows of 8 decisions after the last gear change, lock registered on the last | 37 to 52 | 16 |

The bench reads lock 51.75 cycles after sleep_req falls, because the flag leaves the bridge 4.5 ns after edge 52,
and rounds it to 52. The slew reversed on the first code past the target. The three halvings after it took three
cycles each, because the injected ring's phase follows the code with a lag of about a cycle, so a decision reverses a
cycle after the code has crossed. The logic therefore runs the architecture's wake sequence and gear schedule with no
idle cycle. The miss is in the architecture's wake budget of 43 cycles: it leaves out the synchroniser (3 cycles),
counts 7 cycles from injection on to tracking where the first update lands on the eighth, and gives acquisition 10
cycles where a 0.5% shift at a first step of about 0.12% takes 6 for the slew and 9 for the halvings.

Not fixed. Meeting 50 cycles at a 0.5% shift needs about two cycles out of the sequence itself, such as a shorter
pull-in or settle, backed by the transistor restart timing, or a wake wait shortened by what the synchroniser already
spends. Both change the architecture's wake sequence and need its review. The bench keeps its 50-cycle check, and the
best figure is 52 cycles.
