# Standby bench CPU

The architecture gives the standby bench 3 minutes of one core a corner. In this release's CI run it took 375, 324
and 486 s at tt, ss and ff: the code search 35 to 59 s, the held and woken oscillator 125 to 182 s, the divider
count with div_invert held at 1 121 to 191 s and the analog top asleep 41 to 50 s.

## Where the time goes

The wake run decides the wake row, the replica supply after the wake and the restarts during the wake. It needs
110 ns after the wake and 16 ns of the oscillator awake for the held frequency, and it holds only the blocks these
figures name with their next stages: bias, fine DAC, ring core with its twelve buffers, the replica receivers with
the pulse generators that load them, and the aligner with a copy of the divider's retiming flop. It runs at 50 steps
a ring cycle (6440 time points at tt) and without device bypass, which moved the wake to the woken level from 75.2
to 66.7 ns. Its length and blocks are therefore set by its rows, and it alone takes 137 to 207 s of the 180 s share in
these runs.

The count run follows the sequencer: three pulses of polarity reads, the load of div_invert, a restart on the next
pulse and three divided edges, about seven reference cycles of the ring locked by injection, of which the divider
runs for the last four. The first 27.5 ns of the former count run, with the divider asleep, took 148 s, so the
divider is not the larger part of it.

## Changes

| Change | Run | Effect at tt |
|---|---|---|
| KLU in every transient | all | the wake run took 180.6 s against 214.1 s at the same 6440 time points, with the same held and woken frequencies, wake time and replica error; the count run 96.8 s against 158.5 s, the two side by side |
| Fine DAC as its Norton equivalent at the held code, fitted to three operating points of the bias and DAC (2 to 4 s) | count | 217 s for the former 70 ns, against 276 s for the former deck with the DAC in a later run |
| Reference's first high phase cut to 1.8 ns, so the first pulse fires at 2.7 ns and every step of the sequence comes 5 ns sooner | count | 65.5 ns in place of 70, 184 s at 64 ns against 217 s |
| Reference stopped after 45 ns and the leakage read from 50 to 60 ns in the same run | top | one 60 ns run, 51 s against 55 s for the two runs of 45 ns |
| The awake operating point's nodes held with .ic in place of .nodeset | count | needed at ff on the Norton equivalent (the note "Count run started on a second operating point at ff") |

Only the KLU rows compare runs made side by side.

The count run keeps the ring, bias, replicas and pulse generators, because pol and the sample lead come from where
the injection locks the ring. A count run with the taps and triggers driven by bench sources through the tap buffers
and replica receivers would take a small part of its CPU, but the bench would then set the lock state and the lead.

With KLU the search read its frequencies up to 0.08% away from the default solver's (both with bypass), so ss and ff
chose fine codes 415 and 431 in place of 414 and 432.

## Tried and dropped

- A 50 ps step limit in the count run saved nothing: it had used 170 s when stopped, against 184 s for the whole run
  at 25 ps.
- A shorter held run, a later start of the wake and shorter search segments were not tried, because each would move
  the held frequency, the replica's awake level or the codes that the wake figures are read against. The fine steps
  of the search settle over about 5 ns.

## Results

Runs of `signoff sim signoff/isovane.toml standby --corner C` on the schematic blocks, with nine to eleven other
single-thread jobs on the eight cores. The CPU of one deck varied by up to 25% between runs with the load. In the
same state of the machine the former bench's search, wake, count and top took 79, 254, 276 and 55 s at tt, about
660 s in all, where the CI run had given 372 s.

| CPU (s) | tt | ss | ff |
|---|---|---|---|
| search | 42 | 36 | 57 |
| wake | 178 | 137 | 207 |
| dac | 3 | 2 | 3 |
| count | 106 | 82 | 130 |
| top | 30 | 28 | 33 |
| bench | 359 | 284 | 429 |

Against the former bench in the same state of the machine the CPU at tt fell by about 45%. The wake run alone takes
137 to 207 s, about the whole share, so the bench does not meet it in these runs.
