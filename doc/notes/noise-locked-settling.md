# Settling of the locked run

The noise budget's locked run, which gives the injection's correction per reference edge, starts from the same cold
state as the other decks and pulls in for three reference cycles before its first kick. At ff its correction moved from
0.75 to 0.68, and the jitter from 3.51 to 3.74 ps, when the kick charge grew by 1.6% because the new ISF fit moved the
largest ISF. The locked deck was otherwise the same. At ss a kick 4.1% smaller moved the correction by 2.3%, and at tt a
kick 0.3% smaller moved it by 0.4%. A correction that moves six times faster than the kick is not settled, so the figure
at ff carries an uncertainty near 10% in the correction and 6% in the jitter.

## Cause

The likely cause is the replica supply (xring.vrep), which feeds both replica stages, sets the pulses' timing and sits
on 20 pF. It settles with a time constant near 15 ns, starting from the operating point that the forced ring nodes give.
At ss (band 2, fine 387) its mean over a reference cycle read 1.109 V in the first cycle, 1.067 V at the first kick and
1.063 V at the end. The lock drifts with it through the kicks, and the fit's linear drift takes only part of an
exponential settling. At ff the ring's last edge before the pulse read 1163.3, 1158.9 and 1159.2 ps before the second,
third and fourth pulses, against kicks of 16 ps, so a few picoseconds of drift sit in every sample.

## Attempted fix

The locked run was started from the free-running state of the impulse-sensitivity run, with the replica supply at the
ring's rail. At ss the lock was settled within 1 ps after the first pulse, and two cycles of pull-in gave a correction
of 0.934 against 0.944. At ff the ring met its first pulse 1 ns away from its lock point, the lock rang from pulse to
pulse and the correction read 1.45, so the cold start was kept. A start with the replica supply at its locked level and
the ring at its lock phase would remove both drifts, and both must come from a locked run first.

All figures are from the schematic blocks, N = 8, runs of `python3 model/noise_budget.py --corner C --out DIR` with the
corner's `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` from `signoff sim` of a command bench that calls it. The supply levels
are from a copy of the budget's locked deck at ss that also saved v(xring.vrep).
