# det_delay current asleep

det_delay drew about 102 uA asleep at tt. Its five load flops on the divider clock copy had sleepb tied high, so
once the clock stopped low their dynamic node floated and their output inverters conducted, and its three resistor
dividers (the switch copy's drain and source, and the tap buffer copy's mid level) ran from vdd with no gate.

Fix: the load flops take sleepb from an inverter on sleep, as the divider's own flops do, and the three dividers'
top resistors hang from a 4 um pmos that sleep turns off. Asleep the mid node decays to ground through its lower
resistor, and after the wake its 10 by 10 um capacitor recharges with a time constant of about 15 ns.

The pulse bench puts det_delay to sleep 50 ps after its operating point, with the reference running, and wakes it at
40 ns, at trim code 0. The mid node has then fallen to about 0.1 V, not to ground as after a long sleep. Schematic figures:

| Corner | Current asleep | Detector clock 16 ns after the wake | 106 ns after the wake | Run |
|---|---|---|---|---|
| tt | 0.074 uA | 27.2 ps late | 0.2 ps late | pulse bench, four inverters, 224 s of CPU |
| ss | 0.261 uA | 44.7 ps late | 0.7 ps late | pulse bench, four inverters, 241 s of CPU |
| ff | 0.056 uA | 15.5 ps late | 0.0 ps late | pulse bench, trim of 1, 2, 4, 7 and 14 units, 434 s of CPU |

The detector clock is compared with its own delay at 190 ns. The architecture's wake waits 100 ns for the bias
before injection is turned on, and the detector's decisions are used after the divider restart that follows, by
which time the clock is within the figure of the last column.

A form of the run that starts asleep from the operating point, as after a long sleep, drew 1.07 mA asleep at tt and
gave no detector clock in the 160 ns after the wake. Its cause was not located (a latch or the copy flop held at a
mid level by the operating point is the likely one), so the bench keeps the short sleep, and the start asleep from
power-up is open until the standby bench's run of the whole top shows det_delay's current and its clock after a wake.
