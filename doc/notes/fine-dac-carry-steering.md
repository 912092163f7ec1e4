# Fine DAC carry kick and the steering cells

The first-cut fine DAC turned its binary current cells on and off. At the major carry from 255 to 256 every bit
switches, and the tails of the cells that turn on start from ground and are recharged from the fine mirror's diode
node, while the others discharge into their own sources. In a run of the bias and DAC alone, with the output held at
1.15 V and the code driven like a logic output, the output carried 409 fC more than an ideal step over the 6 ns after
the carry (tt). That is a phase kick of about 170 ps on a ring that draws 2.2 pC a cycle, which matches the 120 ps
seen on ph0 in the loop.

Every cell now steers its current into either the mirror (pfine) or a dump diode of the same size (pdump), so no
source turns off. Three further faults were met and fixed, each measured with the same run (charge error of the step
255 to 256, then 256 to 255, tt).

| Step | Cause | Charge error (fC) |
|---|---|---|
| switch gates from one and two inverters | the cells that leave pfine steer away one inverter delay before the others join | 76, 82 |
| pass gate matched to the first inverter, cross-coupled pair on the gates | the pass gate was faster than the inverter | 55, 55 |
| weaker, longer pass gate (w=0.42, l=0.5) | both switches of a cell were off at the mid-rail crossing, and the tails dipped by up to 0.2 V | 21, 21 |
| weak pull-downs in the last driver stages | the rising gate now leads, so a tail never loses both switches | 5, 8 |

At ss the same run gives -2 and 15 fC, and at ff -5 and 1 fC. The remaining error at ss comes from the unequal tail
capacitance per LSB of the small bits and from the driver timing, which moves with the corner. The figure that
counts is dac_step.kick_ps on the ring.
