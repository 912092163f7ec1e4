# Numerical phase shift at the ISF kicks

The first impulse-sensitivity runs kicked s1p with piecewise-linear current pulses. Kicks that carried no charge
still moved the ring's phase by 0.6 to 1.0 mrad at 50 steps a cycle, which is 10 to 20% of a 2 fC kick's shift and
so no better than the quantity being measured. Every corner of a piecewise-linear source is a breakpoint, and ngspice
restarts the integration after a breakpoint with a short first-order step, whose numerical damping shifts the phase.
Placing the corners on the step grid did not help.

The kicks are now Gaussian current pulses from one behavioural source, which adds no breakpoint, and the supply
current step at the end of the run is a tanh from the same kind of source. Two null kicks in each run measure what is
left: 0.2 mrad against 4 fC kicks of up to 11 mrad at ss, 3.5% of the rms sensitivity. The budget fails when the
null kicks reach 10% of it.
