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
fitted response missed the samples by 0.0938 cycle rms against samples of at most 0.245.

### Cause

The receivers were not held by the non-physical start of the inject bench's tt runs (design note "Lock searches at tt
without injection"). A run of the response deck at the failing edge (schematic, ss, 16 ns, build/dev) started both
receivers with fb at 0.37 V and a1 at 1.67 V, and both pulses fired (inj1 from 4.13 to 4.38 ns, inj2 from 4.42 to
4.68 ns). The ring then held a phase 0.221 cycle behind the free run from 5.7 ns to the run's end, within 0.0006
cycle.

The samples of the rerun, phase at the edge against the phase gained (ring cycles):

| Phase | 0.060 | 0.102 | 0.144 | 0.186 | 0.227 | 0.269 | 0.311 | 0.352 | 0.394 | 0.436 | 0.477 | 0.519 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Gained | -0.157 | -0.198 | -0.240 | 0.227 | 0.197 | -0.221 | 0.082 | 0.041 | 0.002 | -0.037 | -0.076 | -0.117 |

Eleven edges leave the ring between 0.393 and 0.424 (modulo half a cycle). The edge at 0.269 leaves it 0.145 cycle
later, which is an advance of 0.279 or, read within a quarter cycle, a retard of 0.221. The same edge gave an advance
of 0.231 on the blocks of the first ss fit above and 0.255 in the first run on this release's blocks: the late landing
has grown with the blocks and has now crossed the quarter cycle, where the reading flips to a retard between two
advances of 0.197 and 0.082. No shape of the Equations follows that flip, and the fit missed the samples by 0.087
cycle rms. Both readings are the same state of the ring, because the pulses act alike at both crossings of a stage.

### Fix

The fit reads a gain from either crossing. A sample whose other reading lies within 0.05 cycle of a quarter cycle is
read from the crossing nearer the fitted shape, and the fit's checks are unchanged and made on the samples as the shape
reads them. With a margin of 0.1 the fit turned the whole steep side of the reset instead, put the offset at -0.124
cycle and the lock range at 1.1%, so the margin is kept at 0.05. tests/model.test holds both ss runs as cases, and
the second one fails the check without the turn.

| Samples | Residual (cycle rms) | Stable zero | Lock range, N = 8 |
|---|---|---|---|
| first ss fit above (earlier blocks) | 0.020 | 0.406 | 2.90% |
| this release, first run | 0.025 | 0.406 | 2.95% |
| this release, rerun | 0.030 | 0.409 | 3.02% |

The late landing of the ring at one edge phase is a property of the transistor response at ss and is not in the
model, which follows the reset on either side of it. The model bench's ss figures on this fit are in the model's
README.
