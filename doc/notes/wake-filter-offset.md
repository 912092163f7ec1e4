# Woken ring held off its frequency by the fine DAC's filter

For about 90 ns after sleep falls the fine DAC's filter is shorted and a copy of the base branch charges its 5 pF.
When the bypass lets go, its switches leave their channel charge on the filter node (pfilter), and the output
mirror's gate then returns to pbase through the filter resistor with the filter's time constant of 2 to 3.5 us. The
woken ring ran fast of the frequency it held before the sleep for that long, and the relock, about 500 ns, lies
wholly inside it.

## Cause

The standby bench gave the woken ring 0.62, 0.71 and 0.69% fast of the held frequency at tt, ss and ff, and the model's
relock run at ss was taken to miss 50 cycles once that offset was modelled. Most of those figures came from the
bench, not the DAC. Its held run started the awake ring from its operating point with the off band capacitors'
floating plates low, so the held ring read slow and crept up for microseconds (the note "Off band capacitors creep
after start-up"). The woken ring, started parked, has its plates pumped to their own level within about 60 ns.

Copies of the bench's wake deck at the same codes, with the plates started where a long run leaves them, separate the
two (schematic, one run at each corner):

| Figure | tt | ss | ff |
|---|---|---|---|
| band, fine code | 7, 468 | 2, 415 | 14, 431 |
| held frequency, plates from the operating point (MHz) | 805.32 | 802.29 | 804.11 |
| held frequency, plates settled (MHz) | 808.62 | 807.34 | 805.71 |
| woken against the settled held frequency (%) | 0.20 | 0.11 | 0.48 |
| pfilter - pbase after the release (mV) | -0.6 | -0.4 | -1.2 |
| bypass release after the wake (ns) | 83.7 | 121.5 | 58.4 |

The DAC's part is 0.11 to 0.48%. At ff the bypass lets go while pbase still moves by about 1 mV with the bias
settling, so the filter also keeps pbase's level of that instant.

## Fix

An nfet dummy on pfilter, source and drain both on the node, gate on wake_n, turns on as the bypass switches turn off
and takes their channel charge back. In the same wake deck copies the woken ring stood against the settled held
frequency at:

| Dummy width (um, l = 0.15) | tt | ss | ff |
|---|---|---|---|
| 2.0 | | -0.004% | 0.24% |
| 2.5 | -0.005% | -0.036% | 0.18% |
| 3.0 | -0.049% | -0.067% | 0.12% |

3 um gives the smallest worst case and is in the schematic. The part that ff keeps comes from the bias, not the
switches, and a wider dummy would only move tt and ss the other way.

The standby bench's held run now starts the plates settled, and its code search, whose plates cannot start settled
because the codes change within one transient, is refined by one held run along the searched fine slope. Its wake run
lasts 155 ns after the wake, past the release at ss, and fails when the release comes later than 20 ns before the end.
The model's fit run takes the held frequency from its own held run at the wake's codes, with the plates settled, and
carries the offset from the release with the filter's time constant, which a run of the bias and DAC alone gives.

## Results

| Figure (schematic, `signoff sim signoff/isovane.toml BENCH --corner C`) | tt | ss | ff |
|---|---|---|---|
| standby: woken against held (%) | -0.032 | -0.061 | 0.143 |
| standby: wake to within 0.3% of the held frequency (ns) | 69.92 | 92.42 | 59.14 |
| model: fitted offset at the release (%) | -0.059 | -0.062 | 0.094 |
| model: filter time constant (us) | 2.76 | 3.46 | 2.10 |
| model: relock, first and second wake (cycles) | 44, 42.9 | 47, 47 | 46, 43.9 |

The model bench at ss with the former DAC and the offset carried fitted +0.115% and relocked in 48 cycles.
