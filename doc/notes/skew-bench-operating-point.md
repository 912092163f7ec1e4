# Skew bench found no operating point

The skew bench simulates the whole analog top from its operating point, so that the bias, the fine DAC and the
replica supply start settled instead of charging their decoupling from zero. With the divider, the aligner and the
detector latch present, ngspice's gmin and source stepping failed and its transient operating point ran for more
than ten minutes without an answer: the copied and counting flops hold their output node only dynamically, and the
latches have two stable states.

Fix: the deck sets an initial condition on every flop's output node (high, so q = 0) and on the detector's latch, the
states that sleep would leave. The operating point is then found at once. The aligner needs none, because the logic's
reset clears it at the start of every run.
