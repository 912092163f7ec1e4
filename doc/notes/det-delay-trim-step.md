# Detector trim step over 5 ps

With the 1x1 um MIM unit on the node driven by an inverter the size of the detector's data input (2.5 and 1 um), the
trim moved the detector clock by 6.0 ps a step at tt (186 ps over 31 codes), over the 5 ps step the architecture
allows, and more at the slow corner.

Fix: the trim driver is twice that inverter (5 and 2 um), for about 3.2 ps a step at tt. Its input is the divider
output copy's complement, whose load it now exceeds by about 3 fF, a fixed offset that the trim search absorbs.

## Carry steps

With binary loads the pulse bench found the largest step at the carry into bit 4: 4.69 ps at ss and 2.95 ps at tt,
about 1.5 times the mean step. An off bit still loads the trim node through its MIM in series with the switch's
junction and the bottom plate's wire. The wire (0.5 fF a bit) is the same for every bit, so the off load is a larger
share of a small bit than of a large one, the small bits switch less than their weight, and each carry step grows
with the bit it carries into.

Fix: the two top bits are 7 and 14 units instead of 8 and 16, so the carries into them match the other steps.
Every bit is at most one unit more than the sum below it, so the sequencer's search from the top still reaches
every load from 0 to 28 units without a gap, and code 16 stays at mid scale. The range falls by about 9%. The
pulse bench now times both codes of every carry up to bit 2 and the carries into bits 3 and 4, and its largest step
is the largest of those and of the mean. The skew bench fits det_delay's delay against the load in units.

Schematic, pulse bench, `signoff sim benches/blocks.toml pulse --corner C --out build/pulse_C`:

| Corner | 0 to 1 | 1 to 2 | 2 to 3 | 3 to 4 | 7 to 8 | 15 to 16 | Mean | Range | CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.97 | 2.22 | 1.91 | 2.51 | 0.62 | 0.92 | 1.83 | 56.7 | 250 s |
| ss | 3.35 | 3.77 | 3.31 | 4.15 | 0.88 | 1.27 | 3.09 | 95.9 | 396 s |
| ff | 1.09 | 1.27 | 1.09 | 1.53 | 0.46 | 0.67 | 1.07 | 33.0 | 434 s |

Steps and range in ps. The largest step is now the carry into bit 2 (a 4-unit bit against 3 units below it), 4.15
ps at ss against 4.69 ps before. det_delay draws 0.561 mW at tt, 0.468 mW at ss and 0.723 mW at ff in the same
runs.
