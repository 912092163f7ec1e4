# CPU time of the noise budget's transients

The oscillator with its twelve buffers and the ten-bit fine DAC costs about 11 ms of one core a time point on a lightly
loaded machine and up to twice that when every core is busy, and the locked run, with the reference buffer, replica
receivers and pulse generators added, a little more. Nearly all of the budget's CPU time goes into three transients: the
800 MHz code search, the impulse-sensitivity run and the locked run. At ff the injection path's edges come close to
them, because every operating point at ff needs gmin stepping.

## Changes

| Part | Earlier | Now |
|---|---|---|
| impulse sensitivity | kicks 4 cycles apart, fitted on the rising edges of s1p | kicks 3 cycles apart, fitted on all twelve crossings of the six ring nodes |
| node noise | each spectrum read from its own numbered plot | every point's plots destroyed once its spectrum is written |
| injection path | `op` and `.noise` at each edge, plots kept | `.noise` alone at each edge, its held current read from the operating point that `keepopinfo` keeps, plots destroyed after each edge |
| code search | every node vector kept | only ph0 kept |

The kicks of the impulse-sensitivity run stood four cycles apart because with three, one or two settled edges of s1p
between kicks could not average out the cycle-to-cycle wander of a single crossing at ff (0.09 ps rms, against 0.03 ps
at ss), and the null kicks reached 14% of the rms sensitivity. Once the ring has settled after a kick, every crossing of
every ring node carries the same phase shift, so the fit now takes all of them, with a constant of its own for each of
the twelve crossings of the cycle. The rms of the null kicks and the rms sensitivity read as follows, each row fitted on
the waveforms of a run at its own spacing (band 2, fine 387 at ss and band 15, fine 490 at ff).

| Fit | ss, null kicks | ss, rms (rad/fC) | ff, null kicks | ff, rms (rad/fC) |
|---|---|---|---|---|
| kicks 4 cycles apart, s1p rising edges | 3.6% | 0.002045 | 8.2% | 0.001503 |
| kicks 3 cycles apart, s1p rising edges | 3.2% | 0.002028 | 14.3% | 0.001539 |
| kicks 3 cycles apart, all crossings | 4.7% | 0.002018 | 4.0% | 0.001509 |

ngspice slows down as plots pile up in one process: the 34 edges of the injection path took 0.26 s each at the first and
0.84 s at the last at ss. Destroying every edge's plots once they are read keeps each edge near 0.25 s. The same fix
makes the plot of the noise analysis's own operating point always op1, so the separate `op` at each edge could go. An
earlier trial of the same reading, with the plots kept, read the wrong plot from the third edge on. At ff each of the
two operating points of an edge took gmin stepping, and the edges took 71 s in place of 143 s, with the held currents
and spectra identical.

## Results

Schematic blocks, N = 8. "Earlier" is the budget of the commit before these changes and "now" the present one, both on
the same circuits and environment, each a run of `python3 model/noise_budget.py --corner C --out DIR` with the corner's
`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` from `signoff sim` of a command bench that calls it. CPU seconds are those the
budget prints for its ngspice runs, one thread. The earlier budget's impulse-sensitivity deck at ss took 73.7 s on a
lightly loaded machine and 121.8 s with every core busy, so the time points and the runs made side by side are the
comparison.

The tt and ss pairs ran one after the other, the ff pair 50 minutes apart. The locked run, whose deck differs only by
its kick charge, shows how the load moved between the two runs of a pair.

| Part, CPU s (time points) | tt earlier | tt now | ss earlier | ss now | ff earlier | ff now |
|---|---|---|---|---|---|---|
| code search | 53.5 | 45.6 | 35.9 | 39.5 | 47.9 | 63.4 |
| impulse sensitivity | 173.8 (8184) | 123.8 (6551) | 121.8 (6903) | 93.4 (5525) | 132.9 (7911) | 142.3 (6326) |
| node noise | 15.1 | 14.2 | 9.4 | 9.4 | 16.7 | 24.2 |
| locked run | 125.2 (5576) | 123.9 (5550) | 107.6 (5127) | 117.3 (5128) | 157.8 (6105) | 207.9 (6113) |
| injection path edges | 35.8 | 12.3 | 26.4 | 9.8 | 141.3 | 75.9 |
| total | 403.4 | 319.7 | 301.2 | 269.3 | 496.7 | 513.7 |

The impulse-sensitivity run has a fifth fewer time points at every corner, and the injection path's edges take a third
to a half of their earlier time. Scaled by the locked run to the load of the earlier run, the budget takes 80% of its
earlier CPU time at tt, 82% at ss and 78% at ff. The locked run and the code search are unchanged, and they are now more
than half of the total. At ss the earlier budget took 205 s on a lightly loaded machine and 301 s with every core busy,
and the present one 269 s beside the latter, so it is still over its 240 s.

The figures moved as follows. The ISF fit moved the largest ISF by up to 4%, and with it the kick charge of the locked
run, so the correction moved too (the note "Settling of the locked run").

| Figure | tt earlier | tt now | ss earlier | ss now | ff earlier | ff now |
|---|---|---|---|---|---|---|
| isf_rms_rad_per_fc | 0.00173 | 0.00171 | 0.00204 | 0.00202 | 0.00150 | 0.00151 |
| isf null kicks, of the rms | 2.2% | 4.9% | 3.6% | 4.7% | 8.2% | 4.0% |
| supply_gain_mhz_per_ma | 345.3 | 344.5 | 390.4 | 392.2 | 311.3 | 311.7 |
| injection_correction | 0.851 | 0.855 | 0.944 | 0.922 | 0.750 | 0.681 |
| injection_path_edge_ps | 1.209 | 1.209 | 1.478 | 1.478 | 1.337 | 1.337 |
| jitter_ring_thermal_ps | 0.54 | 0.53 | 0.65 | 0.65 | 0.56 | 0.58 |
| jitter_ring_supply_ps | 2.77 | 2.75 | 2.51 | 2.55 | 3.29 | 3.55 |
| jitter_ps | 3.015 | 3.004 | 2.958 | 2.978 | 3.510 | 3.735 |

The jitter moved by -0.4% at tt, 0.7% at ss and 6.4% at ff, almost all of it through the correction.

## Attempts that were not kept

- `option bypass=1` on the impulse-sensitivity run at ss took 79 s against 74 s and put the null kicks at 18% of the rms
  sensitivity.
- The impulse-sensitivity run at 40 steps a cycle, kicks 3 cycles apart, took 5233 points against 5525 and 68 s against
  69 s, and moved the rms sensitivity by 3%.
- The locked run was started from the state of the impulse-sensitivity run (ring nodes, vring, the ring's rail, the off
  band plates, and the replica supply at the rail), with two reference cycles of pull-in. At ss it took 4580 points
  against 5109 and gave a correction of 0.934 against 0.944. At ff the first pulse met the ring 1 ns from its lock
  point, the lock rang from pulse to pulse, the largest kick fell to 8 ps and the correction read 1.45 against 0.75, so
  the run starts cold as before. One cycle of pull-in leaves too few pulses before the first kick for the fit.
- Reading the held current of an edge from the voltage source's current after `.noise`, without an operating point plot,
  gave values that were not the operating point's.
- A bench current source in place of the fine DAC cut the cost of a time point of the impulse-sensitivity run by 30%,
  but it changes the impedance of vring that the supply gain is measured through and the DAC is the block between the
  bias and the ring, so it was run for its cost only.

The code search is the part that the budget does not need when the codes are known. The model bench fits a tuning law at
the corner from its own transistor runs. Passing the 800 MHz codes of that law at the corner's temperature as `--band`
and `--fine` would save the search, but the correction moves with the ring's locked phase and so with the fine code, and
the figures would have to be compared once on both codes.
