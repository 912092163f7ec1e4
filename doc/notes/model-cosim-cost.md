# CPU time of the model bench with the logic in Icarus

The model bench is budgeted at 8 minutes of one core a corner. The phase-domain ring alone runs 2000 reference cycles
in 0.3 s, but with the logic in d_cosim each time point costs about 0.2 ms more: Icarus is synchronised at every
accepted time point, whether an input changed or not (a run with every logic input tied still took 0.15 ms a point),
and each change of a logic output is a dac_bridge breakpoint, after which ngspice restarts from a tenth of the last
step. In lock the fine code's low bits change almost every cycle.

Recorded attempts, at tt on a shared machine, CPU time (user and system) of 20 us of locked model:

| Attempt | Time points a cycle | CPU for 20 us |
|---|---|---|
| reference from a PULSE source, pull from its derivative | about 80 | not run to the end |
| smooth reference, inputs and outputs on bridges, logic delay 0.5 ns, 50 ps output edges | 12 | 9 s |
| constant inputs tied digitally, div_out tied low when the logic does not count | 10 | 7 s |
| logic outputs 2.5 ns after the edge with 2.45 ns ramps, reference edges as time-step landings in the model | 7 (2 without a code change) | 2.6 s |

The last is kept. A 2 ms ramp still costs about 200 s.

## Where the time points go

A locked ramp run at ss (the fitted model, N = 8, 40 us at 125 C, build/dev) took 6.5 time points a reference cycle.
The reference edges, which the model lands the time step on, give 2 a cycle. A cycle in which a logic output changes
takes 7 to 12: the solver restarts from a tenth of its step at the reference edge where d_cosim schedules the change,
again at the start of the dac_bridge ramp 2.5 ns later and again at its end, and each restart takes about four steps to
grow back. With the 10-bit fine code the integrator changes the code in most cycles of a ramp, so a locked 2 ms ramp
costs 1.36 million time points at ss and 1.8 million at tt, at about 0.15 ms of CPU each.

Moving the logic's output timing, same run, points in 40 us:

| Output delay, ramp | Time points | CPU (s) |
|---|---|---|
| 2.5 ns, 2.45 ns (kept) | 26035 | 3.9 |
| 2.5 ns, 2.5 ns (ramp ends on the falling reference edge) | 25723 | 4.3 |
| 2.5 ns, 0.5 ns | 26606 | 4.4 |
| 2.5 ns, 7 ns | 24851 | 3.4 |
| 5 ns, 4.9 ns | 22126 | 3.6 |
| 0.1 ns, 4.85 ns | 61056 | 7.8 |

None saves more than 15%, and the 5 ns delay holds each code half a cycle longer than the logic does, so the timing
is kept. The cost lies in the number of output changes and in the handover to Icarus at every point, not in where the
changes fall.

## Block fits

The tuning points were cut from 9 to 7 ns (the fourth rising crossing at band 16 comes by 6 ns) and the wake run from
140 to 120 ns (the ring settles within 0.3% by 99 ns after release at ss, 81 ns at tt), while the phase response grew
from one 77 ns run to thirteen runs of 9 to 11 ns (design note "Phase response fit at the slow corner"). The fits took
338 s at ss against 376 s before, 417 s at tt and 604 s at ff.

## Cost by corner

Sign-off runs of the model bench on the schematic blocks (`signoff sim benches/blocks.toml model --corner C`), CPU
in seconds:

| Part | ss | tt | ff |
|---|---|---|---|
| block fits | 338 | 417 | 604 |
| ramps at N = 6, 7, 8 | 224, 189, 200 | 199, 174, 234 | 317, 261, 210 |
| standby run | 109 | 155 | 116 |
| noise budget | 422 | | |
| whole bench | 1482 | 1179 | 1508 |

Against 1716 s at tt and 1598 s at ss before, most of the saving is in the ramps, which took 1.3 million time points
each at every corner where the earlier fit's ramps at tt took 1.8 million. Setting the clock's bridge apart from the
decision (design note "Detector decision racing the logic's clock") cut the ff ramp at N = 6 further, to 971000
points and 193 s.

The ramps are three 2 ms runs of the specification's ramp and the standby run holds 2 ms asleep, during which the
logic's clock needs 2 time points a cycle.

## Logic on Verilator

The model bench now runs the logic on Verilator through d_cosim, built in the run folder by ngspice's vlnggen script
with `--x-initial-edge`, from the wrapper logic/isovane_vlng.v (two inputs of 22 bits and two outputs of 19, declared
alike). All the logic's outputs reach the model through one dac_bridge instance. Runs of 100 us locked at N = 8 from
presets (default parameters, build/dev), each pair on the same deck:

| Logic | Bridges | Time points | CPU (s) | Outputs |
|---|---|---|---|---|
| Icarus | one instance an output | 55594 | 11.1 | |
| Verilator | one instance an output | 55594 | 7.7 | the same file as Icarus |
| Verilator | one instance for all outputs | 55594 | 5.9 | the same file as Icarus |
| Verilator | the same, and one for the three bridged inputs | 55594 | 6.7 | the same file as Icarus |

The point count does not change with the simulator: a locked ramp still takes about 5 points a reference cycle, and
the saving is in the cost of a point. The input bridges are left as they were. tests/model.test compares the two
builds cycle by cycle over a 30 us start with the trim search.

Without the noise budget the whole bench then took 541 s at ss in a dev run, and 718 s at tt and 759 s at ss in the
sign-off runs on a busier machine, against 1075 to 1169 s before (the model's README has the sign-off runs). The block fits are now the largest part, and at ff they take 458 s: in a dev run of the ff fit deck
(build/dev) the seven tuning points took 93 s, the thirteen response runs 207 s and the wake 159 s, at 24 ms a
point against 16 ms at ss. The bench stays over its share at tt and ff and is listed as pending.
