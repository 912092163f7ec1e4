# Relock at ss with the averaged pull

The model bench's standby run at ss gave 50 and 62 reference cycles from sleep_req falling to lock in the sign-off
run (design note "Relock of the model bench at the three corners"), against the specification's 50. A rerun from the
fit's printed parameters had given 50.0 and 50.9.

## Trace

The standby run of a model bench run at ss on this release's tree (build/model_ss0, schematic blocks, fit before the
change in the design note "Phase response shape and the step comparison at tt") was run again from the exact
parameters of its deck, with the logic's outputs, the decision and the model's phase saved. It gave 50.0 and 62.0
cycles again, so the 62 is not a matter of rounding. In the second wake (from 115 back to 125 C) the codes read just
before each reference edge were:

| Cycles after sleep_req falls | Fine code | Decision |
|---|---|---|
| 13 | 555 | injection on |
| 21 to 26 | 559 to 579, 4 LSB a cycle | late |
| 27 | 583 | early, first reversal |
| 28 to 32 | 581 to 573, 2 LSB a cycle | early |
| 33 to 37 | 571, 577, 574, 574, 573 | reversals down to the 1/4 LSB gear |
| 38 to 61 | 573 to 575 | both ways, lock windows |
| 62 | 574 | lock |

The code settled at 574, so the slew went 9 LSB past it before the decision turned, and the five cycles at 2 LSB and
the reversals after them cost the extra cycles. The first wake slewed down and went past by 5 LSB.

## Cause

The bench ran the ring with sampled = 0, where the pull is spread evenly over the reference cycle. A phase error then
decays continuously with a time constant of about 1.2 reference cycles at the ss pull's slope, and the decision
trails the code by that much more than it does on transistors, where each pulse pair takes most of the error at once.
Each cycle that the decision trails the code is another 4 LSB of overshoot in the slew.

## Fix

The standby run now sets sampled = 1, the form that the loop bench's step comparison uses: the phase is held just
before each edge and the pull is applied over the first 2% of the cycle. The Verilog-A ring takes its fine time steps
about the edges only while injection is on and the ring is awake, so the 2 ms asleep cost no more points than before.
The ramps keep the averaged form, because a 2 ms ramp with the fine steps would take about 25 million points.

Reruns of the same standby run (build/model_ss0 parameters, CPU of one core on the shared machine):

| Pull | Form | First wake | Second wake | Time points | CPU (s) |
|---|---|---|---|---|---|
| fit before the shape change | averaged | 50.0 | 62.0 | 405586 | 120 |
| fit before the shape change | at each edge | 48.0 | 49.9 | 514005 | 128 |
| sawtooth fit of the same samples | averaged | 54.0 | 49.9 | 405825 | 122 |
| sawtooth fit of the same samples | at each edge | 48.9 | 48.9 | 514501 | 129 |

With the pull at each edge the second wake's slew turns at 576, 3 LSB past the code where it settles. The margin to
50 cycles stays about one cycle, which is the logic's wake sequence and gear schedule (design note "Relock after a
wake against the wake budget").

The model bench at ss on the new fit and the standby run with the pull at each edge (`tclsh model/run.tcl` in the
folder and environment that `signoff sim signoff/isovane.toml model --corner ss` sets up, build/model_ss1, model on
schematic fits) relocked in 48.9 and 48.9 cycles, in 514501 time points and 106 s of CPU. At tt the same bench
(build/model_tt1) relocked in 44.9 and 44.9 cycles. The ff bench was not run on this change.
