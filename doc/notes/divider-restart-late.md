# Divided edge one ring period late after the restart

In the first transistor run of the loop the divided edge sat 1151 ps after the detector clock once the divider had
restarted, so every decision read late, the integrator raised the fine code by 2 LSB a cycle, and injection lock
slipped after 11 cycles at 1% detuning. The counted tap (t5) rises about 20 ps before the lock point, which is after
pulse 1's trigger, while the retimed restart rises about 210 ps after the trigger. The first tap edge that sees the
restart is therefore the next ring cycle's, and a divider that rises N edges after it is one ring period late in every
reference cycle.

Fix: the restart loads the count so that the divided edge rises N - 1 edges after the first edge that sees it, which
is the tap edge next to pulse 1. The behavioural divider follows the same rule.
