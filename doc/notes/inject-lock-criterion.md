# Lock test that rejected locking runs

The first inject bench judged a run held when the ring's phase at the last four reference edges stayed within 3% of a
ring period. At tt with both pulses the run at 1.25% detuning gave phases of 0.250, 0.132, 0.080, 0.071 and 0.068 of a
period at its five reference edges: it was clearly pulling in, but the last four spanned 6.3% and the run counted as
lost, as did the one at 0.625%. A run of five reference cycles is too short for a ring that starts a tenth of a period
from its lock point to settle within 3%.

Fix: a run is held when the ring's phase step at the last reference edge is under 1% of a ring period and at most 0.9
of the step before, plus 0.0003 of a period for a ring that has settled. A slipping ring keeps or grows its step. The
two recorded runs above are cases of tests/inject.test. A ring that slips by less than 0.2% of a period a reference
cycle, which is within one bisection step of the edge, can still read as held.

A settled ring can still read as lost under that rule, because its step scatters by about a thousandth of a period
from cycle to cycle in the solver. At tt with both pulses at -1.5%, a run entered a quarter period from its lock
point gave phases of 0.250, 0.397, 0.295, 0.3335, 0.3328 and 0.3339: the last step, +0.0012, was above 0.9 of the
one before plus 0.0003, and the run counted as lost (inject bench, schematic). A step under 0.002 of a period now
counts as held whatever the step before, so a ring that slips by less than that a reference cycle reads as held.

The same test now judges the inject bench's locked runs at +1.5% and -1.5%, which enter at the lock point that
the phase response predicts and run four reference edges (inject-phase-response.md).
