# Lock searches at tt without injection

The inject bench at tt on the present blocks (schematic, `signoff sim benches/blocks.toml inject --corner tt`, ring
at 798.7 MHz, band 7, fine 428) found no lock range. Every probe with both pulses drifted by exactly eight times its
detuning a reference cycle from a quarter-period entry: at -1.5% the phases were 0.250, 0.370, 0.489, 0.609, 0.728 and
0.848, and at -0.75% they stepped by 0.060. Probes at -0.75%, -0.375%, -0.19% and -0.094% were lost and only 0% held.
The pulses had no effect. The run was stopped in the search with pulse 1 alone, after 9 of its probes.

Each lock transient of the bench starts with the reference high, so that its first falling edge is the first one the
pulses follow. Started that way, replica A's output swung between 0 and 1.17 V at every reference edge, but the
receiver behind it (the phase buffer on repa_p and repa_n) held trig_a at 1.80 V for the whole run, so pulse 1 and
pulse 2 never rose above 1 mV. Started with the reference low, the same receiver switched at the first edge and
pulse 1 rose to 1.87 V.

## Cause

The receiver is held by a second solution of the transient's operating point, which exists only in the kit's
resistor model. The phase buffer's feedback runs from a1 through its 3.5 um xhigh-poly resistor to fb and through the
sleep switch to amp. The model scales that resistor's body by 1.1228 - 0.1228 sqrt(1 + (0.159 V)^2), where V is the
voltage across the body, so the resistance falls to zero at 57 V and is negative beyond. The bench solves each lock
transient's operating point by Newton's method from its initial conditions, without gmin or source stepping, and with
the reference high it lands on a point where fb sits at 74.1 V and a1 at -1.43 V. The resistor, with 75 V across it,
then holds a1 below ground against the first inverter, so out stays high whatever amp does. In the 14 ns transient fb
climbed from 72 to 121 V and a1 never rose above -1.10 V, while amp swung between 0.82 and 1.87 V.

The replica and the receiver's input pair take the same state on both solutions (tail 1.370 V, mirror 1.133 V), so
neither the reference buffer nor replica A holds the receiver. Only the receiver's amp, a1 and fb differ:

| Node (V, at the transient's start) | Reference high, as the bench starts | Reference high, fb set near 0.3 V | Reference low |
|---|---|---|---|
| repa_p | 0.000 | 0.000 | 1.150 |
| repa_n | 1.150 | 1.150 | 0.000 |
| tail | 1.370 | 1.370 | 1.728 |
| mirror | 1.133 | 1.133 | 0.619 |
| amp | 0.931 | 0.120 | 1.703 |
| a1 | -1.434 | 1.756 | 0.011 |
| fb | 74.08 | 0.286 | 0.694 |
| trig_a | 1.800 | 0.000 | 1.800 |

Replica B's receiver takes the same two solutions as replica A's. The twelve ring buffers started on the physical
one. The sleep gate of the reference buffer changed no logic level, only the path of the Newton iterations: the same
transient with the reference buffer as it was before the gate starts on the physical solution.

## Runs

All runs are schematic at tt, batch ngspice on one study deck of the inject bench's circuit: reference buffer (50 ohm
source), bias, fine DAC and ring core at band 7 and fine 442 with the replicas on their follower supply, both
receivers loaded by their pulse generators, det_delay's input and the analog top's wire estimates, and the twelve ring
buffers. The transients take the bench's initial conditions (rail and replica supply at 1.15 V, the ring nodes and
bank nodes as the bench sets them), and the reference's first falling edge starts at 2 ns. CPU time includes the
kit's library load of about 20 s.

| Run | Result | CPU (s) |
|---|---|---|
| DC operating point, reference high then low, plain `op` (gmin stepping) | physical both ways: trig_a 0.000 V high, 1.800 V low; fb 0.286 and 0.694 V; replica supply 1.674 V with the ring at rest | 22.2 |
| `op` with the stuck state (fb 74 V, a1 -1.43 V) as a nodeset | physical again, fb 0.286 V | 24.4 |
| transient from the bench's initial conditions, reference high, 14 ns | stuck: trig_a 1.797 to 1.804 V, pulse 1 at most 1.06 mV | 62.4 with the next |
| the same, reference low | trig_a falls at 2.73 ns, pulse 1 rises to 1.84 V at the first falling edge | |
| reference high, nodes of both receivers through the run | fb 72 to 121 V, a1 at most -1.10 V | 38.6 |
| reference high, `.nodeset` of fb at 0.3 V on both receivers | physical: pulse 1 crosses 0.9 V at 2.79 ns and reaches 1.87 V, pulse 2 1.85 V | 39.8, 39.4 repeated with the replica's outputs |
| reference high, reference buffer before its sleep gate | physical: pulse 1 at 2.79 ns, 1.87 V | 35.5 |
| power-up from zero (`uic`), supply ramp over 20 ns, reference high until its first falling edge at 140 ns | physical throughout: fb at most 1.50 V, a1 never below 0 V; at 139 ns replica supply 1.186 V, amp 0.120 V, fb 0.286 V, trig_a 0.000 V; trig_a rises at 140.68 ns, pulse 1 reaches 1.86 V and pulse 2 1.87 V, and pulse 1 1.85 V at the next falling edge | 166.6 |

So the transient's operating point has two solutions with the reference high, and a supply ramp reaches only the
physical one. A real power-up with the reference high does not reach the stuck state, and the wake sequence needs no
change for it.

## Fix

The inject bench now guesses the feedback node of every phase buffer in its circuit with a nodeset: 0.69 V on
both receivers, whose transients start with the reference low, and 0.29, 0.49 or 0.69 V on each ring buffer as its
inputs start low, equal or high. Its transients start with the reference low. After the run the bench reads every
starting point that ngspice prints ("Initial Transient Solution") and fails if a transient's table is missing or
unreadable, or if any node of it lies more than 0.3 V outside 0 V to the corner's supply. The check has its own
cases in the measurement tests, among them this stuck state (fb 74.08 V, a1 -1.434 V). At tt, ss and ff every one
of the bench's 11 starting points lies inside the supply (`signoff sim benches/blocks.toml inject --corner C`,
schematic), and the pulses fire in every sample of the phase response.

The other benches that place the phase buffer (phases, skew, loop, standby and the fine DAC step) start their
transients from their own operating points and have neither the guess nor the check. No change to the phase buffer
is needed, because the stuck state requires 57 V across the resistor.
