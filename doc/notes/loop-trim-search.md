# Trim search in lock on transistors

The transistor run of the loop bench now starts with the trim at code 16 and the search enabled. The sequencer injects
for four cycles, restarts the divider and, with the fine code held at the tuning run's zero-detuning code and the
integrator frozen, moves det_trim one code every other reference cycle until the detector's decision turns. Tracking
then starts from the searched trim, and the 16 tracked cycles that give the spur and power follow it. The settling
run starts on the same trim.

Earlier trees held the trim at 16 in the transistor run, because the detector's zero lay beyond the trim range and the
search would have run 32 codes, 64 reference cycles more on transistors. With det_delay's four-gate fixed path the zero
lies within a few codes of mid scale, and the search costs two cycles a code.

## Figures

Schematic blocks, `signoff sim signoff/isovane.toml loop --corner ss`, N = 8, zero-detuning fine code 390. Skew is the
divided edge's rise at mid supply less the detector clock's, on each detector clock, and the decision is the
detector's early output two nanoseconds after that clock.

| Trim code | Skew (ps) | Decision |
|---|---|---|
| 16 | 29.6 to 29.8 | late |
| 17 | 26.6 | late |
| 18 | 23.3 to 23.4 | late |
| 19 | 20.6 to 20.7 | late |
| 20 | 17.1 to 17.2 | late |
| 21 | 14.4 to 14.5 | early, search ends |

The search took five codes and 120 ns, the sequencer reaching tracking at 313 ns against 193 ns without it. The
detector's decision turns between 17.1 and 14.4 ps of skew, so with the zero-detuning code its zero lies within one
trim step (2.7 ps there) of the divided edge. That zero does not sit at equal crossings. At ss it lies about 16 ps
from them, so the crossings stay 14.5 ps apart after the search (the bench's trim_search_skew_ps). The cause of the
offset was not separated; the two inverters through which div_out reaches the strongarm, while the clock drives its
tail directly, are one candidate. The architecture's 10 ps is the detector's zero against the lock point, which the
search meets. Equal crossings would put the zero about 16 ps off the lock point, about 0.13% of detuning.

Tracking then walked the code from 386 down to 378 and back, and over the last eight tracked cycles it held 384 to
392. Its decisions were early at 11.8 to 12.5 ps of skew and late from 16.3 ps up. The spur was -35.25 dBc and the power 7.593 mW. The same run
with the trim held at 16 gave -32.16 dBc, with the code at 394 and the crossings 11.8 to 17.9 ps apart.

## Cost

The transistor run took 1053 s of ngspice with the search (25195 time points, 488 ns), against 1083 s without it
(18758 points, 368 ns), because the decks now use the KLU solver. The two runs shared the machine with other
simulations, so their CPU time a point differs by more than the solver alone. On the first 50 ns of the same deck at ss KLU took
77 s against 122 s of the default solver, at the same time points and with every edge of ph0, div_out and the detector
clock within 1 fs.

## Weighted trim bits, at three corners

With det_delay's trim bits at 1, 2, 4, 7 and 14 units, the transistor runs on this release's tree
(`signoff sim signoff/isovane.toml loop --corner C`, schematic, the runs behind the README's loop rows; the
verification run printed the same spur and power) searched
from code 16 to 31 at tt, 28 at ss and 29 at ff, with the crossings 13.7, 15.6 and 11.4 ps apart where the search
ended, and a spur of -38.6, -35.0 and -35.2 dBc over the tracked cycles. At tt the search stopped at the range's
end: the detector's decision turns 11 to 16 ps off equal crossings at every corner, and at tt the range no longer
reaches that point. Not fixed; the cause of the detector's offset is the open item (detector_offset), and the copy's
tracking over process the other (trim_search).
