# Osc bench CPU

The architecture gives the osc bench 4 minutes of one core a corner. The bench is one ngspice process holding the bias,
fine DAC, ring core and twelve phase buffers in 2922 equations, and it runs one transient for every code it reads: both
ends of the band bank, a mid-scale point, a short search for the first band at or under 800 MHz, a walk over every band
that reaches into 600 to 800 MHz at fine 0 and full scale, then the 600, 700 and 800 MHz codes at the corner's
temperature and at -40 and 125 C. The walk covers 18 bands at tt and 22 at ff, so it is 36 to 44 of the 53 to 56 runs.

## Where the time went

A transient costs 20 to 35 ms of CPU a time point on this machine with every core busy, and trap's error control sets 50
to 60 points a cycle at 40 steps a cycle and about 105 at 100. A run's cost is therefore set by the cycles it simulates
and by its step limit. Two further costs were found in the run's log. At -40 C every operating point failed the direct
Newton attempt and converged by gmin stepping, about 200 to 440 iterations each, where the direct attempt converged in
35 to 85 iterations at tt. The first runs of the ends and the first run at each temperature end spanned 0.7 to 1.3 times the
guessed frequency, so they simulated up to twice the cycles they used.

## Changes

| Change | Reason |
|---|---|
| Half-cycle reads: fall 2 to rise 3 of stage 1 for the codes, rise 2 to fall 2 for the walk | the schematic ring is symmetric in p and n, so a settled half cycle is exactly half the period; the run ends half a cycle sooner |
| Precise runs settle 2 cycles, also at -40 and 125 C | fall 2 to rise 3 reads within 0.015% of a long run at every corner |
| Run ends 0.15 cycle after the last crossing it needs; a run with too few crossings is made again over a wider span | no run spans more than it reads, and no measure looks past its end |
| Guesses from the ratios of the three corners: full scale 3.53 times the low end, mid scale 1.09 times the harmonic mean of the ends, 5% at the temperature ends | shorter first runs; at ss the first run at the low end misses and is made again |
| Device bypass in the walk, the mid-scale point and the first 800 MHz code only | up to half the cost of those runs; it moves a frequency by up to 0.05%, too much for the temperature drift |
| No direct Newton attempt (`noopiter`), KLU | about 100 iterations saved on each operating point at -40 C, 13% on each transient |
| Codes from the fine curve's bow (its rise over the straight line at mid scale), taken from the mid-scale point where the walk holds band 16, otherwise from one coarse run at the 800 MHz band | one precise run a target in place of a precise run and a secant step |

The precise runs keep 100 steps a cycle and no bypass. At 50 steps a cycle the ring at band 8, fine 520 (tt) read 0.13%
fast at -40 C and 0.07% slow at 125 C against a 200-step run, which would move the slope and drift figures by several
percent. At 80 steps it read within 0.015% of the 100-step run at -40, 27 and 125 C, which would save about a fifth of
the precise runs' points; it was checked at that one code and corner only, so it is not taken.

## Figures before and after

Each run is `signoff sim signoff/isovane.toml osc --corner C` on the schematic blocks, one at a time, with six to nine
other single-thread jobs on the eight cores, and its CPU is the user and system time of the run. The tt run before the
change was made on this machine. The ss and ff figures before the change are those of this release's CI run.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| CPU (s) | 403 | 187 | 317 | 142 | 656 | 202 |
| transients | 53 | 50 | | 39 | | 53 |
| fmin, fmax (MHz) | 362.40, 1280.47 | 362.39, 1280.16 | 284, 1054 | 283.52, 1053.89 | 469, 1570 | 469.39, 1570.27 |
| least band overlap (%) | 87.83 | 87.72 | 82.4 | 82.10 | 91.6 | 91.53 |
| fine margin (%) | 28.76 | 28.70 | 24.3 | 24.19 | 29.0 | 29.08 |
| slope at 800 MHz (% per C) | 0.0254 | 0.0253 | 0.014 | 0.0141 | 0.022 | 0.0214 |
| fine span (%) | 29.59 | 29.54 | 27.6 | 27.45 | 32.4 | 32.38 |
| fine LSB (%) | 0.0309 | 0.0308 | 0.029 | 0.0293 | 0.034 | 0.0340 |
| 800 MHz code (band, fine) | 8, 520 | 8, 521 | 2 to 3 | 3, 502 | 15 to 16 | 15, 447 |
| frequency at that code (MHz) | 800.66 | 800.76 | | 801.75 | | 798.43 |

The codes now land within 2 MHz of their targets (1.6 MHz under 800 MHz at ff), where the secant step landed within
1.2 MHz. The slope and drift are read at the code, so a code a few steps away moves them by well under their own
error.

## Fine full scale at ss

At ss the ring at full fine scale settles slowest from the kick. At band 3 a 150-step run read 903.2 MHz over rise 2 to
fall 2, 903.8 MHz over rise 2 to rise 3 and 904.7 MHz over rise 3 to rise 4, where fine 0 read 683.2 MHz. The walk read
901.2 MHz there, 0.4% under the last of these, where the earlier whole-cycle read was about 0.1% under. From the long
run the fine span at ss is 27.9% or more against the 27.45% the bench prints. Every row that uses the walk's figures
(overlap, fine span, fine margin) then reads low, on the safe side of its limit.

## Tried and dropped

- A kick that is a snapshot of the running ring as stage 1 crosses, with the floating plates set to match: the frequency
  settles no faster (0.15% after 1.5 cycles, 0.02% after 2 at tt).
- The rail set to its running level at the kick: the first cycle reads 3% slow instead of 2.5% and the second 0.074%
  instead of 0.054%, because the start draws the rail down.
- Both fine ends of a band in one transient: after a step from full scale to fine 0 at ff the frequency was still 0.9%
  fast four cycles later.
- A looser trap tolerance (trtol 15 to 60) for the walk removed at most 12% of the points, and abstol or vntol changed
  nothing.
- 25 and 30 steps a cycle in the walk took as long as 40 or longer.

The half-cycle read needs the p and n halves to match. A bench that adds mismatch samples must read whole cycles.
