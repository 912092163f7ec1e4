# Phase response fit at the slow corner

The first run of the model bench at ss (`signoff sim benches/blocks.toml model --corner ss`, schematic blocks with
the 10-bit fine DAC) fitted the tuning law and the wake as expected, but its pull terms were not a phase response:
pull_offset 0.83, pull_sin1 -0.81, pull_cos1 -1.01, pull_sin2 0.61 and pull_cos2 0.18 ring cycles, against pulls of
at most 0.11 ring cycle in the samples themselves. The ramp at N = 6 then never declared lock, and the integrator
walked the code to 18.6% of detuning.

The eight samples of the response run at ss, phase before the edge (ring cycles, modulo half a cycle) against the
phase gained:

| Phase | 0.220 | 0.357 | 0.363 | 0.369 | 0.374 | 0.387 | 0.442 | 0.444 |
|---|---|---|---|---|---|---|---|---|
| Gained | -0.064 | -0.113 | -0.068 | -0.112 | 0.035 | 0.049 | 0.055 | 0.026 |

Two things break the fit. The samples cover only 0.22 to 0.44 of the half-cycle period, because each pulse moves the
ring by up to 0.11 cycle toward its lock point while the run's edges step it by 1/16 to 8/16 cycle, so the phases
bunch near the lock point. And the response jumps from -0.11 to +0.04 within 0.005 cycle near 0.37, the shape of a
strong injection that resets the stage to the pulse's end, which two harmonics cannot follow. A least-squares fit of
five terms to eight such samples extrapolates into large terms that cancel at the samples.

Not fixed. The fit needs samples spread over the whole half cycle (more edges, or edges placed from the phases
already measured) and a response shape that allows a steep fall through the lock point, and a coverage check that
fails the fit when the samples leave a gap wider than about a fifth of the period. Until then the model's figures at
ss are not valid, and the run's ramp and relock figures are reported as not met.
