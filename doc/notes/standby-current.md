# Standby current of the analog top

The specification's stretch row allows 5 uA asleep at 27 C. The standby bench holds the analog top asleep from
power-up with the reference running, as the always-on logic needs its clock, and a second run holds the reference low.
On the first-cut blocks it read 56.8 uA and 9.8 uA at tt, 53.0 and 8.6 uA at ss, and 61.6 and 11.9 uA at ff. On the
redrawn blocks it read 139.6 and 104.5 uA at tt, 128.4 and 94.9 uA at ss, and 187.4 and 150.7 uA at ff. A copy of the
top with one supply source for each instance, run in the same way at tt, splits the current:

| Instance | First cut, reference running (uA) | First cut, reference low (uA) | Redrawn detector path, reference low (uA) |
|---|---|---|---|
| ref_buffer | 45.3 | 0.002 | 0.002 |
| det_delay | 9.31 | 9.31 | 102.1 |
| bias | 0.28 | 0.28 | 0.55 |
| fine_dac | under 0.01 | under 0.01 | 0.39 |
| fourteen phase buffers | 0.09 | 0.09 | 0.14 |
| all others | under 0.03 | under 0.03 | under 0.03 |

The static part is det_delay's. In the first cut its two resistor dividers (xrdt and xrdb, xrst and xrsb), which hold
the replica switch near the ring's mid level, run from vdd with no gate. The redrawn detector path adds a third
divider (xrmt and xrmb, 5.2 uA) and five load flops (xload1 to xload5, 18.2 uA each) whose sleepb is tied to vdd: once
their clock stops low, the dynamic node c floats and the output inverter conducts. The dynamic part is the reference
buffer, which keeps charging ref_p and ref_n and the gates behind them (replica A's first stage, and in the redrawn
path the detector's receiver) at 100 MHz.

Open. A sleep-gated pmos over the three dividers and the divider's own sleepb on the load flops bring det_delay to
0.05 uA asleep in the same split run, and the top to about 1.2 uA with the reference low, inside the stretch row. With
the reference running the reference buffer still draws 33 uA on the redrawn blocks. Holding ref_p and ref_n low asleep
would remove most of it, but the logic's clock branch and its 20 fF load alone draw about 4 uA at 100 MHz, so the row
can be met with the reference running only if the logic's clock is gated asleep, which the architecture does not
provide. When the dividers are gated, the 10 by 10 um capacitor on det_delay's mid node recharges through them with a
time constant of about 15 ns after the wake.
