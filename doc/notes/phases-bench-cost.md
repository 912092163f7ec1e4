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
with three pulses like a state of a sample, and each ends at 23.75 ns times its scale. A transient whose two cycles
disagree is run again with four pulses, as in a sample.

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

CPU of one core, from each run's own count, schematic. The earlier form's figures from the sign-off run were taken
with eight to nine runs sharing the machine's eight cores. The present form was timed with ten to twelve runs
sharing it, which costs about 1.9 times as much a point: the earlier form's tt samples 1 and 2, rerun beside the
present form's runs, took 124.4 and 123.5 s against 65 s in the sign-off run, and its 700 and 600 MHz tt sample 1
took 208.9 s. Its run without mismatch did not finish inside the bench's ten minutes at that load.

| Run | Earlier form, sign-off run | Earlier form, same load | Present form, same load |
|---|---|---|---|
| 800 MHz sample, tt | 65 s | 123.5 to 124.4 s (samples 1, 2) | 58.5 to 89.6 s, 1164 s for 16 samples |
| 800 MHz sample, ss | 51 to 57 s | | 63.9 to 81.1 s (8 samples) |
| 800 MHz sample, ff | 64 to 65 s | | 60.1 to 86.0 s (samples 1 to 7 but 6), 183.9 s (sample 6) |
| 700 and 600 MHz sample, tt | 99 to 113 s | 208.9 s (sample 1) | 114.1 to 134.1 s (4 samples) |
| 700 and 600 MHz sample, ss | 119 to 155 s (three fall cycles) | | 128.9 to 131.9 s (samples 1, 2) |
| 700 and 600 MHz sample, ff | 100 to 139 s | | 112.6 to 137.1 s (samples 1, 2) |
| run without mismatch, tt | 242 s | over 600 s of wall time | 169.9 s |
| run without mismatch, ss | 244 s | | 188.6 s |
| run without mismatch, ff | 246 s | | 281.6 s (three transients run again) |
| presets, once a corner by hand | 594 s tt, 654 s ss, 739 s ff | | 962.5 s tt, 1018.6 s ss, 997.8 s ff |

Against the earlier form at the same load, a sample takes about 0.65 of its CPU at 800 MHz and 0.6 at 700 and
600 MHz. The simulated time gives the same ratios: 57.5 ns at 800 MHz for 75 ns before, 98.6 ns in one process for
125 ns in two at 700 and 600 MHz, and six transients of 23.75 ns for six of 52 ns without mismatch. At the sign-off
run's load that is about 42 s a sample at 800 MHz against a share of 36 s, and about 65 s at 700 and 600 MHz against
48 s. Every state of every sample run settled within its three pulses, with agreements of at most 0.224 ps, except
ff sample 6 at 800 MHz. Both of its states were run again with four pulses, settled within 0.071 ps in their second
and third cycles, and took 183.9 s in all.

## Attempts

1. The fall state was given its own preset, taken like the rise state's one ring period before a settled pulse, so
   that it no longer follows a reference move and a cycle with no figure (31 ns of the 800 MHz run). Each state of a
   sample then needs three pulses from its preset, because the first cycle after the first pulse agreed with the
   next at every ratio and corner. At 700 and 600 MHz this removes the unsettled first cycle that the earlier start,
   half a ring period after a nominal pulse, needed.
2. The free-running figure was moved from the start of the 800 MHz run to the eight cycles after the rise state's
   last pulse, where the reference stops. Its window starts at the same place relative to a pulse as before. On tt
   samples 1 and 2 the free-running figure moved by 0.013 and -0.003 ps.
3. Both states of a sample, and at 700 and 600 MHz both ratios, run in one ngspice process, with the presets'
   initial conditions selected by parameters, which saves one start of the models a sample at 700 and 600 MHz.
4. The run without mismatch was cut from a settling cycle and three cycles to two cycles a transient. Every one of its
   transients at tt and ss was decided by its first two cycles (at most 0.284 ps apart, ss, pulse 1 alone at
   +0.13%), and a trial form with a third cycle gave the same pairs (236.6 s at ss). At ff the three transients with pulse 1 alone still move by about
   1 ps from the first cycle to the second, so they are run again with four pulses and decided by their second and
   third cycles. That second process made the ff run 281.6 s against 169.9 s at tt.

Tolerances and `option bypass` were not tried, and the step stays at 10 ps for the reason above.

## Figures against the earlier form

Schematic, this bench's own runs (`signoff sim signoff/isovane.toml BENCH --corner C --samples S -j 1`).

| Figure (ps) | tt, earlier | tt, present | ss, earlier | ss, present | ff, earlier | ff, present |
|---|---|---|---|---|---|---|
| phases.spacing_error_ps, worst sample | 19.34 (16) | 19.385 (16) | 24.84 (8) | 24.901 (8) | 12.46 (8) | 12.474 (7) |
| phases_low.spacing_locked_700_ps, worst sample | 15.31 (4) | 15.334 (4) | 23.38 (4) | 21.298 (2) | 10.56 (4) | 10.497 (2) |
| phases_low.spacing_locked_600_ps, worst sample | 18.61 (4) | 18.660 (4) | 25.60 (4) | 23.804 (2) | 11.75 (4) | 11.697 (2) |
| phases_systematic.systematic_ps | 5.15 | 5.105 | 7.99 | 7.954 | 1.00 | 0.980 |

The number of samples is in parentheses. Sample by sample, with both forms run on the same seeds at tt, the 800 MHz
figures moved by at most 0.072 ps (sample 2, fall state, 12.901 to 12.973 ps), the 700 and 600 MHz figures of
sample 1 by at most 0.069 ps, and the figures without mismatch by at most 0.05 ps. With pulse 1 alone at ff, which
is printed and judged by no row, the figures moved by up to 0.12 ps, because those transients still settle slowly
in the cycles that the settling rule accepts.
