# Woken ring held off its frequency by the fine DAC's filter

The standby bench now takes the held frequency from a run of the oscillator awake from its operating point at the
held codes, where the fine DAC's filter node (pfilter) sits at the base mirror's level (pbase). The woken ring does
not come back to that frequency within the run. At tt (band 7, fine 468, schematic, `signoff sim
benches/blocks.toml standby --corner tt`) the ring held 805.32 MHz awake and settled at 810.28 MHz after the wake,
0.62% fast, so the wake to within 0.3% of the held frequency is longer than the 110 ns that the run lasts after the
wake.

The cause is the filter's wake bypass. For about 90 ns after sleep falls, a copy of the base branch is switched onto
pfilter and charges its 5 pF. In the same tt wake, saved on a copy of the deck, pfilter ended 0.7 mV below pbase
(0.5609 against 0.5616 V) once the bypass let go at about 88 ns after the wake, and the ring's frequency stepped by
0.2% at that instant. The output mirror's gate then relaxes towards pbase through the filter's resistor with the
filter's time constant of about 2 us, so at tt the ring comes within 0.3% about 1.4 us after the wake. The fine DAC's
own note on the wake release puts the charge that the opening switches inject at about 0.4 mV.

The bench's former held frequency, the mean of the last 30 ns of a 185 ns wake run, measured the level that the
bypass left and could not see a drift of 2 us. Measured against that level the same wake takes 75.2 ns at tt
(printed as wake_to_woken_ns), against the 75.6 ns recorded before.

The fix is in the fine DAC. Either the bypass must leave pfilter within about 0.2 mV of pbase, for example with a
dummy device on pfilter driven by the inverse of the bypass gate so that it takes back the injected charge, or the
release must come with a filter that settles within the wake. Neither has been tried. Until then the wake row is
listed.

| Figure (schematic, `signoff sim benches/blocks.toml standby --corner C`) | tt | ss | ff |
|---|---|---|---|
| band, fine code | 7, 468 | 2, 414 | 14, 432 |
| held frequency awake (MHz) | 805.32 | 802.09 | 804.49 |
| woken frequency, last 10 ns of the run (MHz) | 810.28 | 807.77 | 810.07 |
| woken against held (%) | 0.62 | 0.71 | 0.70 |
| wake to within 0.3% of the woken level (ns) | 75.18 | 93.78 | 56.12 |
