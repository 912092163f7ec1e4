# Fine DAC filter leakage at 125 C

The noise filter on the base mirror's output gates (the note "Jitter set by the noise of the ring's supply current")
feeds pfilter from the mirror's diode through about 400 kOhm. In its first form the device that parks pfilter at vdd
in sleep was w=1 l=0.15. Awake, its gate is at vdd and its drain about 0.8 V below, and at 125 C its subthreshold
leakage into pfilter raised the node above pbase through the resistor. The base mirror's 32 output devices then gave
the ring 0.86% less current than the diode branch asks for, which moves the ring by about 20 fine steps at ss.

An operating point of the bias and three copies of the fine DAC at ss, 125 C and 1.71 V, each into 1.15 V at code 0,
gave these figures (one ngspice operating point, schematic).

| Parking device | pfilter less pbase (mV) | Output current (mA) |
|---|---|---|
| w=1 l=0.15 | 1.58 | 1.1729 |
| w=0.42 l=1 | -0.016 | 1.1831 |
| none | -0.021 | 1.1831 |

The parking device is now w=0.42 l=1, and the offset is within that of the filter without it. The switches of the
wake bypass sit between pbase and pfilter at almost no drain-source voltage and leak too little to matter. The longer
device parks the 5 pF more slowly. That time was not simulated, because the standby bench starts asleep from its
operating point, so a wake after a sleep of under a few microseconds may start with pfilter short of vdd.
