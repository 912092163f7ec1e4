# Phases bench lost lock at 600 MHz from its own code search

In the third mismatch sample at tt the phases bench reported no lock at N = 6, with the ring's period 1.2% from
1/(6 fref). The ring was not at fault. The bench finds each ratio's fine code from free-running runs of 12 ns, and its
second step was a secant through the first two points. At band 17 the first two runs read 601.64 MHz at fine 256 and
601.84 MHz at fine 251, so the secant's slope had the wrong sign and sent the code to 296, far outside the lock range.
The two frequencies differ by less than the error of a run this short, because the off band plates started at 0 V
and were still being pumped through their switches, which reads the ring up to 0.4% slow.

Fix: the plates start at 0.95 of their node, as in the oscillator bench, and the second step uses the nominal fine
slope of 0.054% a code again in place of a secant, so a noisy pair of runs can no longer turn the step around. The
bench still checks that the measured free-running ring is within 1% of 800 MHz and that every locked window runs at
N fref within 0.05%, and prints no figure otherwise.

The bench now searches only in its preset run, once a corner, and takes the slope from two currents a quarter and
three quarters of the fine DAC's range apart, far beyond the error of a short run (the note on the bench's CPU
budget).
