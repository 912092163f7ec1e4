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

The last is kept. A 2 ms ramp still costs about 200 s. At tt on the committed blocks the block fits took 273 s, the
three ramps 200, 202 and 182 s, the standby run 134 s and the noise budget about 410 s: 1403 s in all, three times the
budget. Verilator through d_cosim would call the logic as a library, without the thread handover, but the project
runs the logic in Icarus. The bench stays over its budget and is listed as pending.
