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
taken at the ring's own supply voltage. Nothing is searched in a sample. Every transient starts from a preset state,
which is committed in benches/phases/ with its generator.

The presets are made once a corner, without mismatch, by `signoff sim benches/blocks.toml phases --corner C
--samples 0` (`tclsh benches/phases.tcl preset`, schematic). The generator solves the bias and the fine DAC at
operating points over code and output voltage, and finds the band and current of each ratio from free-running runs
of the bench's own circuit. The DAC's current and output resistance are then read from that table at the ring's
voltage. A locked run from a cold start at each ratio holds one lock state for seven pulses and, after its reference
moves by half a ring period, the other for four. The cold start can reach either state first. For each state, every
node voltage one ring period before a pulse that ends three settled pulses in that state is written to
benches/phases/C_N_STATE.txt (for example tt_8_rise.txt). At that moment the reference edge of the pulse is already
on its way through the replica chain, so a run from the preset meets its first pulse one ring period after it starts.
Each preset carries a key of the cells and the bench circuit, and the bench stops when the key no longer matches.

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
free-running run the ring was within 0.001% of N fref at every ratio and corner.

## A sample

A sample is one ngspice process. At each of its ratios it runs the rise state from its preset and then the fall state
from its own, with the sample's mismatch in both. Each state gets three pulses, and its figure comes from the two
reference cycles that they bound, each from the first phase 0 edge half a ring period after a pulse, which must agree
within 0.3 ps in all six mean spacing errors. A state whose two cycles do not agree is run again with four pulses in
a second process, and its settled pair is then sought in three cycles. The initial conditions of all the runs in one
deck are written as sums over the presets, weighted by parameters that alterparam sets before each run, so that one
netlist serves them all.

At 800 MHz the reference stops after the rise state's third pulse, and the ring then runs free. The free-running
figure is taken over eight cycles from the first phase 0 edge 0.6 ring periods after that pulse, the same place
relative to a pulse that the earlier form used from its nominal preset. The bench prints the free-running ring's
offset from N fref, which the ring's own mismatch sets.

| Run of a sample at 800 MHz, tt sample 1 | Pulses (ns) | Reference cycles (ns) | Free-running window (ns) | End (ns) |
|---|---|---|---|---|
| rise state, then free-running | 1.25, 11.25, 21.25 | 2.83 to 22.83 | 22.83 to 32.83 | 33.75 |
| fall state | 1.25, 11.25, 21.25 | 2.21 to 22.21 | | 23.75 |

At 700 and 600 MHz both runs of a ratio end two ring periods after their third pulse (24.3 and 25.0 ns). The run
without mismatch (`phases_systematic`) makes its six transients from the 800 MHz rise preset in one process, each
with four pulses and three reference cycles in which to find the settled pair, because the preset's lock point is
that of zero detuning, and each ends at 33.75 ns times its scale.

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
start). The samples start from the preset states and need neither.

## CPU

@CPU@

## Attempts

@ATTEMPTS@
