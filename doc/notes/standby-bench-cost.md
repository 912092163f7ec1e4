# Standby bench CPU

The architecture gives the standby bench 3 minutes of one core a corner. In this release's CI run it took 375, 324
and 486 s at tt, ss and ff: the code search 36 to 59 s, the held and woken oscillator 125 to 182 s, the divider
count with div_invert held at 1 121 to 191 s and the analog top asleep 41 to 50 s.

## Where the time goes

The wake run decides the wake row, the replica supply after the wake and the restarts during the wake. It needs
110 ns after the wake and 16 ns of the oscillator awake for the held frequency, and it holds only the blocks these
figures name with their next stages: bias, fine DAC, ring core with its twelve buffers, the replica receivers with
the pulse generators that load them, and the aligner with a copy of the divider's retiming flop. It runs at 50 steps
a ring cycle (6440 time points at tt) and without device bypass, which moved the wake to the woken level from 75.2
to 66.7 ns. Its length and blocks are therefore fixed by its rows, and it alone takes most of the share.

The count run follows the sequencer: three pulses of polarity reads, the load of div_invert, a restart on the next
pulse and three divided edges, so about seven reference cycles of the locked ring with injection, of which the
divider runs for the last four. The first 27.5 ns of the former count run, with the divider asleep, took 148 s of
its CPU on the shared machine, so the divider is not the larger part.

## Changes

| Change | Run | Effect at tt |
|---|---|---|
| KLU in every transient | all | the wake run took 180.6 s against 214.1 s at the same 6440 time points, with the same held and woken frequencies, wake time and replica error; the count run 96.8 s against 158.5 s |
| Fine DAC as its Norton equivalent at the held code, fitted to three operating points of the bias and DAC (3 s) | count | 217 s for the former 70 ns, where the first 27.5 ns with the DAC had taken 148 s |
| Reference's first high phase cut to 1.8 ns, so the first pulse fires at 2.7 ns and every step of the sequence comes 5 ns sooner | count | 70 to 65.5 ns, 184 s against 217 s at 64 ns |
| Reference stopped after 45 ns and the leakage read from 50 to 60 ns in the same run | top | one 60 ns run in place of two of 45 ns, 51 s against 41 s of the CI run for both |

The count run keeps the ring, bias, replicas and pulse generators, because pol and the sample lead come from where
the injection locks the ring. A count run with the taps and triggers driven by bench sources through the tap and
replica receivers would take a small part of its CPU, but the bench would then set the lock state and the lead.

With KLU the search read its frequencies up to 0.08% away from the default solver's (both with bypass), and ss chose
fine code 415 in place of 414.

## Tried and dropped

- A 50 ps step limit in the count run saved nothing: it had used 170 s when stopped, against 184 s for the whole run
  at 25 ps.
- A shorter held run, a later start of the wake and shorter search segments were not tried, because each would move
  the held frequency, the replica's awake level or the codes that the wake figures are read against. The fine steps
  of the search settle over about 5 ns.

## Results

Runs of `signoff sim signoff/isovane.toml standby --corner C` on the schematic blocks, with nine to eleven other
single-thread jobs on the eight cores. The CPU of the same deck varied by up to 20% from run to run with the load,
and the former bench's search and wake took 79 and 254 s at tt in this state of the machine against 36 and 136 s in
the CI run.

| CPU (s) | tt | ss | ff |
|---|---|---|---|
| search | | | |
| wake | | | |
| dac | | | |
| count | | | |
| top | | | |
| bench | | | |
