# CPU time of the noise budget's transients

The oscillator with its twelve buffers and the ten-bit fine DAC costs about 24 ms of one core a time point, and the
locked run, with the reference buffer, replica receivers and pulse generators added, about 26 ms. Nearly all of the
budget's CPU time goes into three transients: the 800 MHz code search, the impulse-sensitivity run and the locked
run. Their lengths, not the `.noise` runs, set it.

## Changes

| Part | Before | Now |
|---|---|---|
| code search | 5 band runs and 2 fine runs, 4 cycles timed after 2, 8.5 cycles of the slowest band left | 5 band runs and 1 fine run, 2 cycles timed after 1, 4.5 cycles; the chosen band's mid-scale run is the other fine point |
| impulse sensitivity | 10 settling cycles, kicks 4 cycles apart, fitted kick by kick, supply step 5 cycles after the last kick, 10 after it | 7 settling cycles, kicks 4 cycles apart, one joint fit with a guard before each kick, step 4.5 cycles after the last kick, 9 after it |
| node noise | 12 points, each after `alterparam` and `reset`, 31 frequencies | 12 points moved by `alter`, 11 frequencies (26 for the DAC, 6 for the calibration) |
| locked run | 4 cycles of pull-in | 3 cycles of pull-in |
| injection path | assumed | 34 edges, one operating point and 6 frequencies each |

The joint fit and its guard are described in the note "Kicks at the measured crossing".

## Results

Schematic blocks, N = 8, one `signoff sim` run of a command bench that calls
`python3 model/noise_budget.py --corner C --out "$SIGNOFF_DIR"`, one thread. CPU seconds of the ngspice runs as
the budget prints them, and time points of the two long transients as ngspice counts them. The CPU time of one deck
moves with the load that the other benches put on the machine: the same locked run at ss took 133.5 s at one time
and 166.5 s fifty minutes later. The time points do not move.

| Part | ss before | ss now | tt before | tt now |
|---|---|---|---|---|
| code search, CPU (simulated ns) | 100.5 (108.5) | 63.4 (50.4) | 99.4 (101.2) | 45.9 (46.6) |
| impulse sensitivity, CPU (points) | 175.7 (7222) | 175.1 (6903) | 194.6 (8571) | 140.9 (8184) |
| node noise, CPU | 18.9 | 13.6 | 16.1 | 11.0 |
| locked run, CPU (points) | 141.6 (5661) | 166.5 (5109) | 167.1 (6120) | 132.4 (5567) |
| injection path edges, CPU | | 35.7 | | 36.8 |
| total CPU | 436.7 | 454.4 | 477.2 | 367.0 |

The budget is still over its 240 s. The code search takes half its simulated time, the locked run 10% fewer points
and the node noise a third less CPU, and the injection path's 34 edges take back about 35 s. The impulse-sensitivity
and locked runs alone take some 240 to 340 s at ss, by the load. At ff (band 15) the whole budget took 752 s, of which
145 s went to the injection path's edges, for a cause not located.

The estimate is the same within a few percent where the codes are the same. The tt column below is a run with
`--band 7 --fine 443`, the codes of the earlier search, on the version with kicks 3 cycles apart, since on its own
search's codes (fine 434, 800.4 MHz against 802.6) the correction moves to 0.79 with the ring's locked phase. At ss
the two searches give fine 392 and 387. The jitter without the injection path leaves out the one source whose method
changed.

| Figure | ss before | ss now | tt before | tt, same codes |
|---|---|---|---|---|
| isf_rms_rad_per_fc | 0.00191 | 0.00204 | 0.00152 | 0.00161 |
| supply_gain_mhz_per_ma | 392.3 | 390.4 | 344.9 | 342.0 |
| injection_correction | 1.013 | 1.032 | 1.024 | 1.033 |
| jitter_ring_thermal_ps | 0.61 | 0.64 | 0.52 | 0.53 |
| jitter_ring_supply_ps | 2.45 | 2.40 | 2.51 | 2.48 |
| jitter without the injection path (ps) | 2.53 | 2.49 | 2.57 | 2.54 |

## Attempts that were not kept

- The locked run at 30 steps a cycle took 120 s at ss instead of 134 s, but the correction per edge moved from 1.021
  to 1.135 on the same codes and kicks, so the run stays at 40 steps a cycle.
- Kicks 3 cycles apart with the fit of one kick at a time left 1 to 2 settled edges on each side of a kick, and the
  ring's tail of about two cycles after a kick put the null kicks at 42% of the rms.
- Kicks 3 cycles apart with the joint fit and its guard took the impulse-sensitivity run to 103.5 s at ss and
  154.9 s at tt, with null kicks of 3% of the rms at both. At ff (band 15, fine 490) the null kicks reached 14% and
  the budget stopped: the edges between kicks wander by 0.1 to 0.2 ps there, and one or two settled edges a stretch
  cannot average it out. The kicks are back at 4 cycles apart.
- Reading each edge's held current from the operating point that `keepopinfo` keeps with a noise analysis, in place
  of an `op` of its own, read the wrong plot from the third edge on, so every edge keeps its `op`.
- A pull-in of two reference cycles was not run: at ss the ring's last edge before the pulse still moved by 47 ps
  and then 5 ps at the second and third pulses of the locked run, which the fit's single decay would not follow.

The code search is the part that the budget does not need when the codes are known. The model bench fits a tuning
law at the corner from its own transistor runs. Passing the 800 MHz codes of that law at the corner's temperature
as `--band` and `--fine` would leave about 280 s at ss. The law picks the code nearest mid-scale, so its band can
be one above the search's, and the figures would have to be compared once on both codes.
