# Bias current set by the ring's own temperature slope

The first-cut bias was a beta multiplier alone. Its current rose about 0.28% per C, and at the 800 MHz codes the
ring went from 625 to 977 MHz between -40 and 125 C, so the fine range could not cover the drift.

The ring's own slope was measured first, with its virtual supply fed by a bench current source at 1.8 and 2.1 mA
(characterisation only, schematic, ring core with all twelve buffers). At constant current the ring runs faster when
hot, because its rail falls with the thresholds.

| Corner | f at 1.8 mA, -40 / 27 / 125 C (MHz) | gain d(ln f)/d(ln I) at -40 / 27 / 125 C |
|---|---|---|
| tt | 783 / 833 / 864 | 0.86 / 0.77 / 0.72 |
| ss | 690 / 731 / 762 | 0.86 / 0.79 / 0.72 |
| ff | 918 / 963 / 978 | 0.85 / 0.75 / 0.69 |

The ring therefore needs a current that falls about 0.08% per C, more steeply when cold. The bias now sums a fifth
from the beta multiplier with four fifths from a gate-source voltage over an n-diffusion resistor (falling about
0.27% per C) into the output diode. On the osc bench the 800 MHz codes then hold within 0.027% per C at tt,
0.014% per C at ss and 0.021% per C at ff. The 600 MHz codes, on a slower band, reach 0.038% per C at tt, on the
cold side, because the ring's own slope is steeper when cold while the sum falls at a nearly even rate.

## Failures met on the way

The first gate-source loop used standard-threshold devices, a pmos diode of w=2 l=1 and a high-resistance poly
resistor. Its regulating node sat at the supply, with the mirror in triode, at every corner: the stack of the pmos
diode, the follower and the gate-source voltage did not fit under 1.71 V, and at ss and -40 C the sensing device
carried 2 uA against 28 uA in the resistor. Low-threshold devices in the loop and a wider diode gave it 0.3 V of
headroom at ss and -40 C.

At l=0.5 the mirror of that loop lost 30% of its current to channel-length modulation when hot, because the diode
and the mirrored device sit at very different drain voltages. The mirror is now l=1.

The poly resistor's own slope of +0.05% per C left the current falling only 0.15% per C, so the sum needed more than
the whole of it. The n-diffusion resistor (+0.14% per C) doubles the fall.

The gate-source loop then oscillated after wake with a period near 30 ns at every corner, although every DC
operating point was right. Its gain is about 0.57 mS times the output resistance at gy, and the 1.6 pF gate of xg1
puts a second pole on gx near 25 MHz. A 1 pF capacitor on gy makes that node dominant. From a wake of the bias and
DAC alone (output held at 1.15 V, code 256) the output current is within 0.3% of its final value 71 ns after wake at
tt, 98 ns at ss and 70 ns at ff. The start-up kick overshoots to about 2.8 times the final current for some 10 ns.
