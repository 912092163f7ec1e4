# Loop deck finds no operating point

The closed-loop deck stopped before its first time point: gmin stepping, source stepping and the transient
operating point all failed, and the run never started. The divider's TSPC nodes, the detector's SR latch and the
arm latch of det_delay have no unique DC state, and with the ring's odd loop the solver found none.

Fix: the loop deck starts from zero with `uic`, the supply ramps in 1 ns, and the ring is kicked by initial
conditions on its nodes. The tuning deck, which holds only the bias, the DAC, the ring, its buffers and the detector's
pulse path, keeps its operating point and starts from it.
