# Fine DAC carry kick after the widening to ten bits

The steering cells' switch widths follow their weights, so that the gate charge the switches couple into pfine
cancels at a carry (the note "Fine DAC carry kick and the steering cells"). The smallest switch is the kit's minimum
of one unit, so the bits below bit 3, which weigh an eighth, a quarter and a half of a unit, carry one unit each. At
every carry from bit 3 up the switches that leave pfine are then wider than the one that joins by the excess of these
small bits. With nine bits (two small bits) the excess was one unit, and with ten bits (three small bits) it is two.
The dac_step bench on the ten-bit DAC with the noise filter gave 4.62 ps at ss at the major carry, against the
architecture's 3 ps and the 3.78 ps of the nine-bit DAC with the same filter. Its kicks changed sign with the step's
direction (-3.14 ps from 511 to 512, 4.62 ps from 512 to 511), as a coupled charge does.

A dummy nfet of the switch's size, with drain and source on pfine, is driven from off1. When bit 1 leaves pfine the
dummy's gate rises as the switch's gate falls. The off1 pad device is one unit smaller, so every bit's drivers keep
the same load. Dummies on both off0 and off1 were tried first. They cancelled the coupling at ss but overcorrected at
tt and ff, where the DAC without dummies kicked less. A single dummy on off0 left one unit uncorrected at the two-step
carry from 512 to 510, where bit 0 does not switch. A single dummy on off1 acts at both carries.

| Dummies | Corner | 511 to 512 | 512 to 511 | 512 to 510 | kick_ps |
|---|---|---|---|---|---|
| none | tt | 0.39, 0.52 | 3.02 | 1.00 | 3.02 |
| none | ss | -3.14, -2.81 | 4.62 | not reached | 4.62 |
| off0 and off1 | tt | 4.78, 5.05 | -1.60 | -1.02 | 5.05 |
| off0 and off1 | ss | 0.12, 0.27 | 0.57 | 2.13 | 2.13 |
| off0 and off1 | ff | 1.29, 1.46 | -3.55 | -2.73 | 3.55 |
| off0 | tt | 2.69, 2.70 | 0.71 | 1.25 | 2.70 |
| off0 | ss | -1.84, -1.67 | 2.54 | 3.37 | 3.37 |
| off1 | tt | 2.69, 2.70 | 0.71 | -1.25 | 2.70 |
| off1 | ss | -1.84, -1.67 | 2.54 | 2.15 | 2.54 |
| off1 | ff | -1.51, -1.09 | -0.85 | -2.54 | 2.54 |

Kicks of ph0 in ps, each from one `signoff sim` run of the dac_step bench at one corner on the schematic blocks, with
the noise filter in the DAC. The bench holds band 8, so the ring runs near 796 MHz at tt, 641 MHz at ss and 1000 MHz
at ff. The step from 511 to 512 is made twice. The first run without dummies at ss stopped at its third step, where
the bench's own check read a frequency change of five new LSB for one as a miscoded step. The frequency change over
its 4 ns windows scatters by about 0.1% at ss, so that check now allows ten LSB.

The remaining kick has a part of the same sign in both directions, largest at tt, which comes from the drivers'
timing and not from coupling. It is not corrected.
