# Temperature-flat bias oscillates after a wake

The standby bench, run at tt outside signoff on the redrawn blocks with the temperature-flat bias (the beta multiplier
summed with a gate-source voltage over a resistor), found no settled frequency: over the last 60 ns of the run the two
30 ns means differed by 14.6%, and the ring's cycles swung between 440 and 1370 MHz with a period of about 22 ns. vbn
swung between 0.61 and 0.81 V with the same period, and the ring's rail followed it.

The bias with the fine DAC alone, its vring loaded by 800 ohm and 2 pF in place of the ring, shows the same cycle. The
beta multiplier holds still (vbeta 0.661 V, vpg 0.499 V), while the second loop relaxes: gy, the gate of xg2, sits
near 0 V for most of the cycle and jumps to about 1.07 V, and gx swings between 0.18 and 0.52 V. Started from its own
operating point (gy 1.057 V, gx 0.433 V, vpc 1.204 V) with sleep low, the same loop leaves that point after about 60
ns and falls into the cycle, so the loop's operating point is unstable and not only its start-up. A bench that starts
from the operating point and measures within the first 50 ns would not see it.

Fixed in the bias. A 1 pF MIM capacitor from gy to vss makes gy the loop's dominant pole, against the second pole that
xg1's gate capacitance puts on gx; a 145 fF capacitor from gy to vpc, tried first in the bias-only deck, damped the
cycle by about 150 ns but left vbn 5% low and still creeping. With the 1 pF capacitor the bias-only deck holds its
operating point for 200 ns, and the standby bench on the redrawn blocks finds a settled frequency at every corner (the
note on the wake of the bias and ring). The loop is still underdamped: after a wake the ring's detuning swings +55%,
-11%, +8%, -2% at 20, 30, 40 and 50 ns at tt before it settles.
