# Phases bench over its CPU budget

The architecture gives the phases bench 0.6 minutes of one core a sample at 800 MHz and 0.8 minutes a sample at 600
and 700 MHz. Its first form took 225 to 562 s a sample and a code search of 141 to 189 s a corner. It simulated the
bias and the ten-bit fine DAC (210 instances) beside the ring and its buffers, searched the codes once a corner and
stepped the fine code in every sample, started every transient cold, and timed 24 free-running cycles and three
locked reference cycles at each ratio. Because signoff runs every sample as its own command, work done once a corner
had to be kept in a cache beside the samples' folders.

## Present form

The bench simulates the ring core with its replicas, the reference buffer, the bias, both replica receivers and pulse
generators, and the six phase and six tap buffers with their loads. The fine DAC is replaced by its Norton
equivalent, a bench current source at the DAC's output current with the DAC's output resistance in parallel, both
taken at the ring's own supply voltage. Nothing is searched in a sample. Each transient starts from a preset state,
which is committed in benches/phases/ with its generator.

The preset is made once a corner, without mismatch, by `signoff sim benches/blocks.toml phases --corner C --samples
0` (`tclsh benches/phases.tcl preset`, schematic). It solves the bias and the fine DAC at operating points over code
and output voltage, and finds the band and current of each ratio from free-running runs of the bench's own circuit.
The DAC's current and output resistance are then read from that table at the ring's voltage. A locked run from a cold
start at each ratio holds the rise state and, after its reference moves by half a ring period, the fall state. Every
node voltage of the settled rise state half a ring period after pulse 1 becomes the bench's start. A preset carries a
key of the cells and the bench circuit, and the bench stops when the key no longer matches.

| Corner | N | Band | Current (mA) | Virtual supply (V) | DAC output resistance (ohm) | Fine code |
|---|---|---|---|---|---|---|
| tt | 8 | 8 | 1.7665 | 1.3507 | 2044 | 567.4 |
| tt | 7 | 11 | 1.6978 | 1.3379 | 2196 | 459.3 |
| tt | 6 | 17 | 1.7610 | 1.3495 | 2059 | 558.4 |
| ss | 8 | 3 | 1.4764 | 1.2715 | 2310 | 554.3 |
| ss | 7 | 6 | 1.4815 | 1.2718 | 2297 | 563.4 |
| ss | 6 | 9 | 1.4177 | 1.2568 | 2571 | 441.9 |
| ff | 8 | 15 | 2.0114 | 1.3781 | 1970 | 493.0 |
| ff | 7 | 21 | 2.0558 | 1.3846 | 1908 | 551.9 |
| ff | 6 | 28 | 2.0467 | 1.3833 | 1920 | 539.9 |

The fine code is the DAC code that gives the current at that voltage, read from the same table. In the preset's last
free-running run the ring was within 0.001% of N fref at every ratio and corner. The bench prints the free-running
ring's offset from N fref in every sample at 800 MHz, which the ring's own mismatch sets (-0.31 to +0.11% over the 16
tt samples).

## A sample

A sample of the phases bench is one transient at 800 MHz, and a sample of phases_low one transient at each of 700 and
600 MHz, each from the preset state with the sample's mismatch. The reference's first period is two ring periods longer in the 800 MHz run, so that eight cycles run free
before the first pulse and the pulse still meets the ring at its lock point. The rise state then gets three
reference cycles, and its figure comes from the first two consecutive cycles whose six mean spacing errors agree
within 0.3 ps. The reference then moves by half a ring period, which puts the ring at the other lock point at once.
The fall state starts from the settled rise state and gets two cycles, which must agree in the same way.

| Part of the 800 MHz run at tt | From (ns) | To (ns) |
|---|---|---|
| free-running window, eight cycles from the first ph0 edge after 0.125 ns | 0.95 | 10.95 |
| rise state, pulses | 11.87 | 41.87 |
| rise state, three reference cycles | 12.5 | 42.5 |
| fall state, pulses after the half-period move | 52.50 | 72.50 |
| fall state, two reference cycles | 53.1 | 73.1 |
| end of the run | | 75 |

The 700 and 600 MHz runs start locked, so their rise state begins at 0 ns and their run is 62 to 63 ns long. The
rise state of those runs needs its first cycle to settle, because the preset state is the nominal ring's and every
sample's own lock point lies a few ps away.

## Time step

At a 20 ps step the mean spacing errors of settled reference cycles moved by 0.1 to 0.4 ps from cycle to cycle,
because the phase edges (about 40 ps) are placed between points 20 ps apart. The settling rule then failed on settled
rings (the fall state at 700 MHz of tt sample 1 came no closer than 0.30 ps in three cycles). A cubic through the two
points either side of each crossing took the worst agreement of tt sample 1 from 0.29 to 0.24 ps, not enough. At a
10 ps step the same sample's settled cycles agreed within 0.01 to 0.09 ps, and its figures moved by at most 0.11 ps
(locked rise state 7.01 ps at 20 ps and 6.90 ps at 10 ps), for 1.4 times the CPU. The bench runs at 10 ps.

## Cold starts at ss

The preset's cold-started runs at ss failed at their first time step in some of the searched currents, from an
operating point that Newton's method reached only through gmin stepping. A kick with stage 3 at another level gave a
working start, so the preset tries up to four kicks. Every buffer's feedback node is guided to 0.6 V, because Newton
can otherwise settle on the feedback resistor's second solution (described in the note on the inject bench's tt
start). The samples start from the preset state and need neither.

## CPU

CPU of one core, from each run's own count, with eight to nine runs sharing the machine's eight cores. The 16 tt and
8 ss and ff samples at 800 MHz, and the ss samples at 700 and 600 MHz, ran with three reference cycles in the fall
state as well. Every one of their fall states was decided by its first two cycles, so the fall state now has two,
and samples 1 and 2 at each corner rerun in that form gave the same figures within 0.001 ps.

| Run | tt | ss | ff | Share |
|---|---|---|---|---|
| 800 MHz sample, 85 ns (fall state of three cycles) | 70 to 87 s (16 samples) | 62 to 75 s (8) | 68 to 108 s (8) | 36 s |
| 800 MHz sample, 75 ns | 65 s (2) | 51 to 57 s (2) | 64 to 65 s (2) | 36 s |
| 700 and 600 MHz sample, 72 and 73 ns (fall state of three cycles) | | 119 to 155 s (4) | | 48 s |
| 700 and 600 MHz sample, 62 and 63 ns | 99 to 113 s (4) | | 100 to 139 s (4, two of them in the older form) | 48 s |
| run without mismatch, six transients of 52 ns | 242 s | 244 s | 246 s | none |
| preset, once a corner by hand | 594 s | 654 s | 739 s | |

The bench takes about twice its share. Both lock states and the 10 ps step account for most of it: the fall state
and the reference cycle before it add 31 ns to the 800 MHz run, and the 10 ps step costs 1.4 times the 20 ps one. No
sample failed the settling rule on the 10 ps step. The first pair agreed in every state at 800 MHz (the rise state
within 0.28 ps at the worst, the fall state within 0.02 ps). At 700 and 600 MHz the rise state was always decided by
its second and third cycles.
