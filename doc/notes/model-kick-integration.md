# Model pull lost in the solver's steps

The first phase-domain ring took each reference edge as a kick, the positive part of the reference's derivative,
integrated against the pull. Under trap the derivative of the reference node rang after every source breakpoint, so
ngspice restarted from steps of a picosecond and took about 80 time points a reference cycle. With a smooth reference
and no breakpoints the solver stepped across the edges instead: with a pull of 0.05 sin(4 pi theta) and 0.25%
detuning the static phase read 0.0227 cycles at a 2 ns step against the 0.0327 that the map gives.

The model now has two forms of its phase equation. With the logic it spreads each pull evenly over the reference
cycle (sampled = 0), which needs no resolution of the edge and keeps the static phase, the lock points and the lock
range exact (0.032747 cycles at any step). For the reference phase step it applies each pull at its edge from the phase
held just before it (sampled = 1), with the time step bounded over the edge and the hold, and reads 0.0323 cycles,
0.4% off the map because the phase is held a fortieth of a cycle before the edge. Both cases are tests in
tests/model.test.
