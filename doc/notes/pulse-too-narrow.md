# Injection lost the ring at 1.6% detuning

In the first transistor runs of the whole analog top the 82 ps pulses held the ring up to about 1% detuning and let it
slip at 1.6%: after injection started, ph0 moved against the reference by about 150 ps every reference cycle. A pulse
holds stage 1 at its crossing only while it lasts, so it can take up at most about its own width of the phase error
that eight free-running ring cycles gather, which is 100 ps at 1% and 150 ps at 1.5%.

Fix: the delay line of pulse_gen has two longer devices on the edges that end the pulse, which widens it to 202 ps at
tt. The next transistor run held injection lock through the 1% preset: ph0 stayed within 2 ps of 756 ps after the
reference edge until the integrator started. The lock range itself is not measured yet (the inject bench is pending).
