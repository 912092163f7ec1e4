# Phase response fit at the slow corner

The first run of the model bench at ss (`signoff sim benches/blocks.toml model --corner ss`, schematic blocks with
the 10-bit fine DAC) fitted the tuning law and the wake as expected, but its pull terms were not a phase response:
pull_offset 0.83, pull_sin1 -0.81, pull_cos1 -1.01, pull_sin2 0.61 and pull_cos2 0.18 ring cycles, against pulls of
at most 0.11 ring cycle in the samples themselves. The ramp at N = 6 then never declared lock, and the integrator
walked the code to 18.6% of detuning.

The eight samples of that response run, phase at the edge (ring cycles, modulo half a cycle) against the phase
gained:

| Phase | 0.220 | 0.357 | 0.363 | 0.369 | 0.374 | 0.387 | 0.442 | 0.444 |
|---|---|---|---|---|---|---|---|---|
| Gained | -0.064 | -0.113 | -0.068 | -0.112 | 0.035 | 0.049 | 0.055 | 0.026 |

## Cause

Three faults added up.

- The run still placed its edges for replicas that fire on the rising reference edge. Since the replicas moved to the
  falling edge (design note "Replica drives set again for the falling edge"), the pulses came 3.15 ns after each
  rising edge, inside the window of crossings read as "after the edge" (from 2.5 ring periods on) and inside the next
  edge's "before" window. Neighbouring samples then disagreed by up to 0.045 cycle (0.357 and 0.363 above).
- The eight edges ran in one transient, each gap a whole number of ring periods and a sixteenth more than the last.
  Each pulse moves the ring most of the way to its lock point, so the phases at the edges bunched within 0.22 to 0.44
  of the half cycle and left a gap of 0.28 cycle.
- Five Fourier terms least-squares fitted to eight bunched samples extrapolated into terms of up to one ring cycle
  that cancel at the samples.

## Fix

The response is now read from single edges on a free ring. The reference is held high, one run has no edge and gives
the free ring's crossings, and twelve runs from the same start each have one falling edge at 3 ns plus k/24 of a ring
period. Up to its edge each run is the free run, so the phase at the edge is exact and the samples are spread evenly
over the half cycle whatever the pulses do. The phase gained is read from each run's crossings from two ring periods
after the edge against the free run's. In the ss run below, the phase read at 2 and at 3 periods after the edge agreed
within 0.0025 cycle.

The shape fitted is a phase response by construction: offset - a sin(u) / (1 + b cos(u)), u = 4 pi (x - x0), with
a > 0 and |b| <= 0.95. It is bounded, crosses zero once each way in a half cycle, and follows the sawtooth of a reset
as b nears 1. Offset and amplitude come from least squares on a grid of x0 and b, refined about the best point. The
fit fails when the samples leave a gap wider than 0.1 cycle, when the shape reaches more than 1.5 times the largest
sample between them, or when its rms error exceeds a quarter of the largest sample. The bunched samples above fail
the first check (gap 0.276 cycle), and tests/model.test holds them as a case.

## Result

Fit run of the model bench at ss (schematic blocks, the signoff header of ss, fit alone in build/dev), band 3,
fine 555:

| Phase | 0.060 | 0.102 | 0.144 | 0.185 | 0.227 | 0.269 | 0.310 | 0.352 | 0.394 | 0.435 | 0.477 | 0.519 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Gained | -0.151 | -0.193 | -0.235 | 0.231 | 0.200 | 0.231 | 0.089 | 0.046 | 0.008 | -0.031 | -0.071 | -0.111 |

The ring lands within 0.405 +- 0.02 cycle of the half cycle after nearly every edge: at ss the two pulses reset it.
The fit put the stable zero at 0.417 with b = 0.89 and a = 0.122 ring cycle (a peak of 0.266 against the largest
sample of 0.235), an rms error of 0.028 cycle and a widest gap of 0.042 cycle. The lock range from this pull is 3.3% at
N = 8. The bench's own figures at ss are in the model's README.

The response near the unstable point is not smooth (0.200 at 0.227 between two samples of 0.231), and the fit misses
the sample at 0.269 by 0.076 cycle. Within 0.1 cycle of the lock point it follows the samples within 0.02 cycle, with
a slope of -0.8 against the samples' -0.96.

## Fit check failing on the present blocks

A model bench run at ss on this release's blocks after its verification run (`signoff sim benches/blocks.toml model
--corner ss`, schematic, reference buffer gated asleep, trim of weighted bits) stopped at the fit's own check: the
fitted response missed the samples by 0.0938 cycle rms against samples of at most 0.245. The check did what it is for,
and no figure was printed. The samples of that run were not saved in its log, so whether the response run met the
non-physical starting point of the receivers that the inject bench meets at tt (the note on the inject bench's tt
start) was not read. The response run also starts with the reference held high, so the same start is the first
thing to check.
