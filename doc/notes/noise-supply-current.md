# Jitter set by the noise of the ring's supply current

The noise budget at ss gives 12.3 ps rms from 10 kHz to 50 MHz, against the specification's 8 ps (schematic blocks,
estimate). Almost all of it is the noise of the current that the fine DAC feeds the ring: 12.3 ps, against 0.55 ps
from the ring's own devices, 0.16 ps from the assumed injection path and 0.13 ps from the assumed reference.

The fine DAC copies 50 uA from the bias into the ring's supply through a 1:32 mirror, and the code cells through a
1:12 one, so the noise of the beta multiplier and of the mirrors' input devices reaches the ring multiplied by the
mirror ratio. At ss the DAC's output noise reads 0.53 nA/rtHz at 10 MHz and 9 nA/rtHz at 1 kHz, and the ring's
frequency moves 291 MHz per mA of supply current. The injection removes 77% of the ring's phase error at each
reference edge, a corner near 12 MHz, so the current noise up to that corner reaches the output almost whole, and
the white part above 100 kHz carries most of the jitter.

The remedy lies in the fine DAC and the bias. The current noise into the ring must fall by a factor of about 1.6 for
the specification and 2.1 for the stretch row of 6 ps. A low-pass filter at the gate of the base mirror's output
devices removes the multiplied noise of the base path, and the filter's own kT/C noise sets its capacitor. It needs a
bypass during wake, since the bias must settle within 100 ns, and it does not cover the code cells' mirror, whose
steps must settle within a reference cycle.

One run tried such a filter on a copy of the DAC at ss, outside the project's circuits: the base mirror's output gates
were fed from the diode through a sky130_fd_pr__res_xhigh_po_0p35 of l = 35 um (about 200 kOhm) with a 10 pF
cap_mim_m3_1 (two of 50 x 50 um) to vdd, and the codes were held at band 6, fine 222. The DAC's noise at 10 MHz fell
from 0.53 to 0.11 nA/rtHz and at 100 kHz from 1.4 to 0.63 nA/rtHz, and the budget gave 3.3 ps (supply current 3.3 ps,
ring 0.55 ps), inside the specification and its stretch row. The wake bypass was not drawn and the wake was not run.

Open, listed as pending against the jitter row until the fine DAC carries a filter of this kind.
