# CPU time of the settling run

The settling run holds the oscillator and the divider as behavioural blocks and every other block on transistors.
Once det_delay carried copies of pulse_gen with its switch, the tap buffer, the divider's clock path and flops and the
output stage, it held about 200 of the run's 340 transistors, and the run fell to about 30 ns of simulated time a
minute at tt. The settling run needs about 2 us (the pulses start near the 12th reference cycle, lock was declared
near the 80th, and 100 cycles must then hold), so it took about an hour of one core a corner.

## Form

det_delay in the settling run is a fixed delay from the reference's falling crossing at ref_p and ref_n to the
detector clock, set to the transistor run's mean over its 16 tracked cycles on the searched trim. det_delay's input is
the same transistor reference buffer in both runs and its trim is held, so that delay is all that the transistor
det_delay gives the settling run. Its clock edge is about 15 ps from 10 to 90%, against 63 to 77 ps on transistors.
The delay is an ideal lossless line. ngspice's T element sets a breakpoint one delay after every time point at which
its ports bend, and those breakpoints cascaded through the run. The lossy line model with no loss and its breakpoints
turned off gives the same delay with no added points.

All loop decks also use the KLU solver.

## Attempts

Each row is the first 50 ns of the settling deck at ss, the logic in reset and then counting down its power-up wait,
run alone in ngspice on the shared machine; the loop bench's netlist and header of that corner, blocks schematic.

| det_delay | Solver | Time points | CPU (s) |
|---|---|---|---|
| transistors | KLU | 2949 | 56 |
| T line, matched at the far end | KLU | 4997 | 30 |
| T line, matched at both ends | KLU | 5049 | 42 |
| lossy line model, no loss, breakpoints off | KLU | 2948 | 37 |
| a plain wire in place of the line | KLU | 2947 | 31 |

The T line's extra points came in two bursts of about a nanosecond after each edge of the detector clock, every
reference cycle, with steps under 5 ps. The delay through the line model read 1484 to 1496 ps against the 1490 ps set,
within the interpolation of the saved waveforms. On the transistor deck alone KLU took 77 s against 122 s of the
default solver for its first 50 ns at ss, at the same time points. The CPU times of this table moved by up to a third
with the machine's load; the time points did not.

## Figures

The settling run at ss in this form was run from a copy of the loop bench in which the transistor run's figures of
`signoff sim signoff/isovane.toml loop --corner ss` (trim 21 after the search, tap buffer 225.5 ps, divider 739.9 ps,
detector clock 1493.5 ps) stand in for the transistor run, with that run's header and netlist; blocks schematic.

| Part | Simulated | Time points | CPU (s) |
|---|---|---|---|
| tuning run | 4 free-running points | 934 | 97 |
| behavioural ring's fit, from zero | 100 ns | | 169 |
| prerun to pulse 1, 808.12 MHz at the 1% preset against 808.0 MHz, no refit | 126 ns | 6230 | 109 |
| closed loop to the lock declaration and 100 held cycles | 1639 ns | 84558 | 901 |
| the whole settling part | | | 1281 (1235 user, 9 system) |

The closed loop ran at about 109 ns of simulated time a minute. The rate recorded with det_delay on transistors was
about 30 ns a minute at tt; no full run of that form was made at ss. Pulse 1 came 0.73 ns after the reference's falling edge, and the reference was shifted by 827.9 ps so
that the run started a quarter period from a lock point. The run itself did not lock, as the note "Settling run
counted the other crossing at ss" records, so it gave no lock_cycles.

## Status

Open. The fixed delay in place of det_delay is an ideal delay between transistor blocks, which the two-run form does
not allow, so the make target's settling run now keeps det_delay on transistors, at about 30 ns of simulated time a
minute, over an hour of one core a corner. It is not run on this release. The settling run of the architecture
(the model's phase-domain ring in place of the oscillator and divider, with no carrier, so that the time step follows
the transistor blocks' edges) is not built, and nothing stands in its place in CI: the bench prints no lock_cycles.
The transistor run no longer waits for it and starts in lock from the tuning run (the note "Transistor run started
in lock").
