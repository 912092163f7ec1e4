# Pulse 2 on the other reference edge from pulse 1

Replica A's true output fell on the reference's rising edge, so its receiver and pulse 1 fired on the falling edge,
while replica B, driven by replica A, rose on the rising edge and fired pulse 2 there, two replica delays later. The
two pulses then stood one stage delay apart only modulo half a ring period, and only for an exact 50% duty cycle at
the ring's input: a 1% duty error of the reference (100 ps) would have moved pulse 2 against pulse 1 by 100 ps.

Fix: replica B is driven by the reference, like replica A, and both outputs rise on the reference's falling edge, so
both pulses fire on that edge. det_delay's receiver follows the same edge (det-delay-receiver-polarity.md).
