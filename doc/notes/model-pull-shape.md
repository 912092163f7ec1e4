# Phase response shape and the step comparison at tt

After the fit learned to read a gain from either crossing (design note "Phase response fit at the slow corner"), the
loop bench's step comparison met the 20% limit at ss and ff but rose from 9.38% to 30.6% at tt in the verification
run. A loop bench run on this release's tree (`signoff sim signoff/isovane.toml loop --corner tt --out
build/loop_tt0`, schematic) gave 35.25%: the model's ring took 109.5 ps of the 156.25 ps step at the first pulse pair,
the transistor ring 163.6 ps.

## Cause

The tt response falls almost straight from +0.056 to -0.223 cycle and then resets. Its samples either side of the
reset (ring cycles, phase at the edge against phase gained):

| Phase | 0.326 | 0.366 | 0.408 | 0.449 |
|---|---|---|---|---|
| Gained | -0.183 | -0.223 | +0.245 | +0.213 |

The sample at 0.408 has its other reading (-0.255) within 0.05 cycle of a quarter cycle and nearer the falling
line, so the fit turned it and moved the reset past 0.408. The shape offset - a sin(u) / (1 + b cos(u)) puts its reset
exactly a quarter cycle after its stable zero and is curved between them, so the fit kept the zero near the samples'
0.134 only through an offset of -0.035 cycle. That offset moved the zero along the curve to where the shape is flat,
and the pull a T/8 step from it fell from 0.116 to 0.093 cycle. The same reading at ff turned the sample next to the
reset the other way and helped there, which is why ss and ff passed.

## Fix

Two changes to model/fit.tcl and the Verilog-A ring:

- The shape is now offset - a arg(1 + b e^iu) / b, a sine at b = 0 and toward b = 1 a straight fall through the zero
  with a rounded reset. Its slope is nearly even over the half cycle, so an offset moves the zero without changing
  the pull about it. The fit's checks (coverage, peak, residual) and its steepness bound of 0.95 are unchanged.
- A gain is turned to its other reading only when that lies within 0.05 cycle of a quarter cycle and both
  neighbours in phase have its sign. A sample next to the reset has one neighbour of each sign and stays as read.
  The ss sample at 0.27 (a retard of 0.221 between advances of 0.197 and 0.082) is still turned.

## Results

Comparisons rerun from the kept run folders (response samples, transistor delays and detuning of each run, the
model's step run in ngspice) before the bench runs below:

| Run | Old fit | New fit |
|---|---|---|
| tt, build/loop_tt0 | 35.25% | 5.09% |
| ss, verification run | 17.69% | 15.62% |
| ff, verification run | 11.03% | 2.98% |

At ss the transistor ring settles 11 ps past the step (167.6 ps), because the tracking loop moves the code after it,
while the model holds its codes and settles at 156.25 ps. That sets most of the ss figure.

The lock range from the fitted pull also changes, since the new shape's largest pull is a asin(b) / b rather than
a / sqrt(1 - b^2). On the model bench's ss samples it is 2.94% at N = 8 against 3.02% before.

The loop bench on the new fit gave 5.09% at tt (`tclsh benches/loop.tcl transistor` in the folder and environment
that `signoff sim signoff/isovane.toml loop --corner tt` sets up, build/loop_tt1, run outside signoff's time limit on
the shared machine) and 15.62% at ss (`signoff sim signoff/isovane.toml loop --corner ss --out build/loop_ss1`) and 2.98% at ff (build/loop_ff1, run as
at tt), all on the schematic. The transistor runs are unchanged, since the fit does not enter them.

| Corner | Transistors after 1 and 2 pulse pairs (ps) | Model (ps) | Model error |
|---|---|---|---|
| tt | 164.61, 163.26 | 167.52, 155.30 | 5.09% |
| ss | 170.30, 176.48 | 180.65, 152.07 | 15.62% |
| ff | 167.02, 154.78 | 165.45, 155.67 | 2.98% |

On the model bench at ss (build/model_ss1, model on schematic fits) the new fit gave a lock range of 2.94% at N = 8
and a largest ramp detuning of 0.472% over N = 6, 7 and 8, against 3.02% and 0.354% before, within the
specification's 0.75%.

tests/model.test holds the three runs' samples, detuning and transistor delays, and checks that the fitted pull,
applied once an edge, follows each within 20%. The fit before this change gives 30.4% at tt there.
