# Trim search ran to its end after a cold start at N = 6

In the logic bench's cold start at N = 6, the search found band 30 and fine 222 (0.07% from the target), but once
injection was on every decision of the trim search read early. The trim walked from 16 to 0, and tracking then
settled the loop at -1.11% of detuning, where the static phase offset cancelled the detector's skew of -80 ps. The same
start from the override registers, without the search, stopped the trim at 14 as expected.

The model restarts its divider count by relaxing the count node toward the crossing nearest the reference edge at a
rate of 10 fref while div_align is high, so one reference cycle leaves e^-10 of the jump. During the 129 us search the
ring ran free and its phase grew to about 1100 ring cycles, so the first restart left the count about 0.05 ring cycle
short, 80 ps at N = 6, which the trim cannot reach. With ngspice's reltol tightened to 1e-6 the trim stopped at 1
instead of 0 and the loop settled at 0.04%, the trim absorbing the residual, which confirms that the error sits in the
count and not in the logic.

Not fixed in the logic, which behaves as specified. The model needs a restart that lands exactly on the crossing
whatever the jump (a stronger relaxation, or the ring and count states wrapped to a few ring cycles). The bench keeps
its 0.13% check on the settled detuning, which fails for this case until then.
