# Locked spacing without mismatch over the limit at 600 MHz

With the 6 um injection switches the pulses move the ring's own spacing far more than the architecture's 1.6 ps of
pulse disturbance. A run without mismatch at tt (phases bench, `signoff sim benches/blocks.toml phases --corner tt
--samples 0`, schematic, 20 ps step) gave:

| Ring | Phases (ps) | Ring nodes (ps) | Buffers' part (ps) |
|---|---|---|---|
| free-running, 800 MHz | 0.22 | 0.02 | 0.24 |
| locked, 800 MHz | 4.21 | 7.17 | -3.15 |
| locked, 700 MHz | 4.53 | 8.00 | -3.53 |
| locked, 600 MHz | 6.62 | 10.36 | -4.47 |

The ring nodes' figure is the spacing of the rising zero crossings of each buffer's differential input, and the
buffers' part is the phases' error less the ring nodes' error for the same spacing. The error sits on the two spacings
either side of stage 3 (+4.2 and -3.9 ps at 800 MHz), the stage that no pulse shorts. The buffers take back about 40%
of the ring's error, because the pulse bends the node waveform near its crossing and the buffer's delay follows the
slope, so the differential crossing overstates what the phases see. The README's figures for the 2 um switches were
1.7, 3.0 and 3.4 ps at tt.

The locked figure without mismatch leaves no room for the mismatch share at 600 MHz and little at 800 MHz. It is a
property of the injection, not of the buffers: a buffer with less slope dependence would pass more of the ring's 7 to
10 ps to the phases.

Not fixed here, since the ring core and its switches are outside this bench's files. The pulse width, a narrower
switch or a dummy pulse on stage 3 are the candidates, each against the lock range that set the 6 um width.

## Detuning and pulse 1 alone

The phases bench's run without mismatch (`phases_systematic`, schematic, 10 ps step) locks the ring at 800 MHz from
its preset state with the reference period scaled, so that the free-running ring sits at -0.13, 0 and +0.13% of
N fref, once with both pulses and once with pulse 2 disabled. The figure is the worst locked mean spacing error of the
settled pair.

| Corner | Both, -0.13% (ps) | Both, 0 (ps) | Both, +0.13% (ps) | Pulse 1 alone, -0.13% (ps) | Pulse 1 alone, 0 (ps) | Pulse 1 alone, +0.13% (ps) |
|---|---|---|---|---|---|---|
| tt | 5.15 | 4.31 | 3.79 | 4.82 | 4.54 | 4.90 |
| ss | 7.99 | 7.27 | 6.54 | 6.51 | 5.95 | 6.25 |
| ff | 1.00 | 0.30 | 0.76 | 3.43 | 3.28 | 3.79 |

At tt and ss the locked error with pulse 1 alone stays near the figure with both pulses, far from the free-running
ring's 0.22 ps in the first table, so the disagreement of the two pulses is not the main cause there. The hold of the
pulsed stage itself moves the spacing next to the unpulsed stage 3, which is the case in which the architecture pulses
stage 3's dummy switch as a third input (DR24). At ff both pulses give 0.30 ps and pulse 1 alone 3.28 ps, so there
pulse 2 takes back what pulse 1 moves. That difference between the corners was not traced further. The replica chain
and a third pulse are changes to the ring core, outside this bench.

## Lock polarity

The pulses short the stage's two outputs, so the ring can lock with either node of a pair leading. The N = 7 and N = 6
transients of the first bench started cold and could lock the other way from the N = 8 ring, which moves the ring's
error from spacings 1 and 5 to spacings 2 and 4. Without mismatch the worst figure is unchanged, but with mismatch each
buffer's own delay then adds to a different ring spacing, so the two states give different figures for one sample
(at tt, sample 2, the 600 MHz window locked the other way and read 19.6 ps where 800 and 700 MHz read 11.1 and 13.1
ps).

Fix: every run starts from a preset state in the rise state (pulse 1 meets the rising crossing of s1p), and after
three reference cycles its reference moves by half a ring period, which puts the ring at the fall state's lock point.
Each state is judged on its own settled pair, and the figure is the worse of the two, so it no longer depends on
which state a start reaches. A part can lock in either state, so both count. The 800 MHz run of tt sample 2
(`signoff sim signoff/isovane.toml phases --corner tt --samples 2` on the bench's trial form, schematic, 20 ps step)
read 9.96 ps in the rise state and 12.96 ps in the fall state.
