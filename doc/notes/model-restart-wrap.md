# Divider restart after a long free run

After the cold-start search at N = 6 the logic bench's trim search read every decision early, walked the trim from
16 to 0, and tracking settled the loop at -1.11% of detuning (the design note "Trim search ran to its end after a cold
start at N = 6"). The logic behaved as specified. The fault was in the model's divider restart.

The model restarts its count by relaxing the count node toward the crossing nearest the reference edge at a rate of
10 fref while div_align is high, which leaves e^-10 of the jump after the cycle. The jump was the whole phase that the
ring had gathered against the count while it ran free during the search, about 1100 ring cycles after 129 us, so the
restart left the count 0.05 ring cycle (80 ps at N = 6) short. A divider restart in the circuit loads its count
outright, whatever the ring did before.

The divided clock and the detector see the count only modulo the ratio, so the model now takes the jump modulo the
ratio. The relaxation then covers at most half the ratio, 4 ring cycles at N = 8, and leaves under 2e-4 ring cycle
(0.3 ps). The restart's timing and its rate are unchanged, and the count is unchanged after a restart that starts
near its target.

| Run (logic bench, model, 10-bit fine code) | Trim after the search | Settled detuning |
|---|---|---|
| cold6 before the change (nine-bit code) | 0 | -1.11% |
| cold6 with the jump taken modulo the ratio | 15 | 0.062% |

The figures are from `tclsh benches/logic_bench.tcl build/logic/b1 cold6` and the sign-off run of the logic bench
listed in the logic's README.
