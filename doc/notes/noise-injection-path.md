# Noise of the injection path

The noise budget took the injection path's timing error as an assumed 0.2 ps rms a reference edge, from kT/C on
about fifteen switching nets. It now reads the path with `.noise` at its own edges, as the budget's description
gives: each net of the path is held at its voltage of the moment it crosses its mid level in the locked run, with
every other net of both paths and the ring held too, and its held current and short-circuit noise current give the
timing error of that edge. The result is seven times the assumption at ss.

## Where it comes from

Schematic blocks, N = 8, ss, one `signoff sim` run of a command bench that calls
`python3 model/noise_budget.py --corner ss --out "$SIGNOFF_DIR"` (estimate, white part an edge, from the run's
`injection_edges.csv`). Parts add as squares.

| Part | Pulse 1 (ps) | Pulse 2 (ps) |
|---|---|---|
| reference buffer, six nets, shared | 0.21 | 0.21 |
| replica outputs | 0.46 | 0.77 |
| receiver (amplifier, inverter, output) | 0.56 | 1.18 |
| pulse generator, trailing edge | 0.28 | 0.28 |
| ring nodes at the switch | 0.24 | 0.26 |
| worse of the leading and trailing edge | 0.84 | 1.48 |

Two nets set it: the receiver's amplifier node of pulse 2 (1.16 ps) and replica b's rising output (0.74 ps). Both
move slowly where they cross (3.2 and 0.8 V/ns) on small currents (57 and 99 uA), so each integrates its noise
current for 230 to 680 ps before it crosses. Replica b's drive of 0.091 of a ring stage sets its slow edge, and the
receiver's amplifier follows its slow input. Pulse 1's path, on replica a's drive of 0.192, is little more than half
as noisy.

At tt replica b's edge is faster (0.23 ps for both replica outputs), and pulse 2's receiver amplifier (1.12 ps)
sets the figure alone.

The budget takes the worse pulse whole, 1.48 ps an edge at ss. Both pulses pull the ring, so the real error lies
between this and a weighted mean of the two, which would be near 0.86 ps if they pulled equally. The ring nodes at the
switch also carry the ring's own devices, which the ring's part of the budget counts once more.

## Results

| Figure | tt | ss | ff |
|---|---|---|---|
| injection_path_edge_ps | 1.20 | 1.48 | 1.36 |
| jitter_injection_path_ps | 0.98 | 1.55 | 1.58 |
| jitter_ps | 3.13 | 2.93 | 3.01 |

Below the injection's corner the path's error reaches the output whole. It stays inside the architecture's budget of
3 ps for the injection path and the total inside the specification's 8 ps, but the stretch row's 6 ps leaves less
margin than the assumed figure did. A stronger replica b drive or a faster receiver would lower it, and either moves
the pulse's timing, which the replica tracking and the lock range were set with.
