# Settling run's pulses on the wrong reference edge

Since the transistor replicas were changed to rise on the reference's falling edge, the behavioural ring_core still
drove replica A from the rising edge. In the settling run's prerun at ss pulse 1 came 0.75 ns after the reference's
rising edge (122.83 ns against 122.08 ns), while on transistors it comes 0.83 ns after the falling edge (117.91 ns
against 117.08 ns). det_delay follows the falling edge in both, so the settling run would have compared the divided
edge with a detector clock half a reference period away, and its decisions could not split. The settling run's last recorded
figures predate that change.

Fix: the bench moves the behavioural replica A's inputs onto the falling edge when it writes the settling netlist,
and replica B, which follows replica A, moves with it. The prerun now fails when pulse 1 is more than 3 ns after the
reference's falling edge. The behavioural model's own file still holds the rising-edge wiring.

## The injection enable in the prerun window

The prerun measured the ring's period over the 16 ns before pulse 1, and in that window the logic enables injection.
At ss the enable put a 0.18 V runt on inj1 and one ring period of the behavioural ring came out 1405 ps against
1240 ps around it, so the window's mean period was about 1% off and depended on the ring's phase at the enable. The
first prerun read 809.93 MHz at the 1% preset, the refit of the DAC current then gave 797.01 MHz against the 808.0 MHz
wanted, where the clear cycles before the enable ran at 806.2 MHz. The transistor run showed no such step at the
enable (ph0's periods fell smoothly from 1256 to 1252 ps across it).

Fix: the period is taken over the 16 ns before the enable, and the start phase from the last crossing before pulse 1.
Figures from `signoff sim signoff/isovane.toml loop --corner ss`, schematic, before the fix.
