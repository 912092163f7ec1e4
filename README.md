# Isovane

Isovane is an 800 MHz injection-locked clock multiplier in SKY130 at 1.8 V. It multiplies a 100 MHz reference by
N = 6, 7 or 8 and gives six phases T/6 apart to a 3x oversampling receiver. Two narrow pulses a reference cycle lock a
three-stage pseudo-differential ring: pulse 1 shorts stage 1 at its crossing, and pulse 2, one replica-stage delay
later, shorts stage 2 at its own, so both land at the same point of the ring's cycle (Chien and Lu, "Analysis and
Design of Wideband Injection-Locked Ring Oscillators With Multiple-Input Injection", IEEE JSSC 2007, Section II-B).
A bang-bang tracking loop keeps the free-running frequency centred in the lock range.

```
ref_in -> ref_buffer -+-> replica A -> receiver -+-> pulse_gen 1 -> inj1 (stage 1)
                      |                          +-> pulse_gen (replica) -> det_delay -> bbpd clk
                      |                          +-> aligner (pol, restart)
                      |                          +-> replica B -> receiver -> pulse_gen 2 -> inj2 (stage 2)
                      +-> ref_clk -> logic
bias -> fine_dac -> ring_core (3 stages, band banks, injection switches and dummy, replicas on a follower supply)
ring_core -> 6 phase buffers -> ph0..ph5 (20 fF each)
ring_core -> 6 tap buffers -> tap5, or tap2 with div_invert -> divider /6,7,8 -> bbpd -> early -> logic
logic: sequencer, ftl integrator, lock detection -> band, fine, inj_en, div_sel, div_invert, div_align, det_trim
```

Every block is a hand-written SPICE subcircuit on the kit's devices (circuits/), with estimated wire loads and junction
areas. The logic (logic/) is synthesisable SystemVerilog, simulated with the analog blocks through ngspice's d_cosim
and Icarus Verilog. No block is drawn yet, so every transistor figure below is from the schematics.

## Results

The loop figures come from the sign-off run of `.ci/run` in a fresh clone on 2026-12-20 (`signoff run
signoff/isovane.toml`, schematic blocks, corners of the specification); the block bench figures from `make bench` on
the same day. Rows not met yet are listed with their reasons in `signoff/pending`, which CI prints.

| Figure | Run | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| band and fine code for 800 MHz | tuning run, transistors | 8, 241.8 | 6, 221.7 | 13, 241.3 | |
| fine LSB (%) | tuning run, transistors | 0.054 | 0.046 | 0.062 | 0.06 (budget) |
| divided edge spacing (ring periods) | transistor run | 8.005 | 8.011 | 8.004 | 8 |
| decisions early in ten tracked cycles, fine code | transistor run | 10, 260 to 240 | 10, 243 to 223 | 10, 258 to 238 | falls from the fast preset |
| divided edge against the detector clock (ps, mean) | transistor run | -231 | -279 | -195 | within the trim range (open) |
| replica B delay less a ring stage (ps) | transistor run | -6.5 | -21.2 | 8.7 | 5 (DR5 budget, open) |
| supply power of the analog blocks (mW) | transistor run, 8 cycles | 7.61 | 6.81 | 9.01 | 12 at tt |
| reference spur on ph0 (dBc) | transistor run, 8 cycles | -27.9 | -33.8 | -28.4 | -32 (open) |
| reference cycles to lock, held 100 cycles | settling run | 81 | no lock | 52 | 100 |
| settled detuning from the 800 MHz code (%) | settling run | -2.36 | | -0.75 | |
| phase wander after lock (ps) | settling run | 12.5 | | 16.0 | |

Started at the wrong-polarity lock point (`make loop-wrong`, settling run at tt, outside signoff on the same day),
the loop set div_invert from pol and locked in 95 cycles, held for 100.

At ss the settling run declared no lock: its prerun put the detector's zero 244 ps from the divided edge, and the
trim clamps at 0. The rows lock_corners, ref_spur and the trim are open for the reasons in signoff/pending.

Block benches (`make bench BENCH=NAME CORNER=C`, schematic blocks):

| Bench | Figure | tt | ss | ff |
|---|---|---|---|---|
| osc | lowest and highest frequency (MHz) | 401, 1239 | 370, 1156 | 470, 1394 |
| osc | least band overlap (%) | 88.8 | 85.0 | 92.1 |
| osc | fine span (%) | 27.8 | 23.1 | 31.3 |
| osc | fine margin over -40 to 125 C (%) | -18.1 | -19.1 | -11.2 |
| osc | ring, DAC, bias and follower power at 800 MHz (mW) | 3.35 | 3.13 | 3.62 |
| pulse | pulse width, delay (ps) | 202, 65 | | |
| pulse | detector clock after the trailing edge, trim 0 to 15 (ps) | 488 to 600 | | |
| divider | clock to output at /8 (ps) | 525 | 696 | 407 |
| buffer | delay, rise and fall into 20 fF (ps) | 187, 58, 56 | 244, 74, 75 | 142, 48, 46 |
| detector | input-referred offset (ps) | -1.1 | 4.2 | -3.9 |
| logic | outputs unknown after reset | 0 | | |

The pulse figures at ss and ff were taken before the pulse was widened and are not repeated here.

The whole loop on transistors takes about an hour of one core a corner (`make loop-whole` runs it at tt, and its
result is below), so the loop bench in the sign-off run uses the specification's two-run form:

- the transistor run: the whole analog top on transistors with the logic, from power-up, through the injection
  pull-in and the divider restart, to ten tracked reference cycles. It checks the count (one divided edge a reference
  cycle, within half a ring period of the detector clock) and the sign of the correction (preset 1% fast, the
  decisions read early and the fine code falls), and gives power, spur and the replica's delay.
- the settling run: the oscillator (bias, fine DAC, ring core and its fourteen buffers) and the divider are the
  behavioural models of benches/behavioural, the oscillator's frequency against the fine code fitted to the transistor
  tuning run at the same corner and refitted at the preset code from its own free-running prerun; ref_buffer, the three
  pulse generators, det_delay, the aligner and the detector stay transistors. It starts with the fine code 1% high and
  the ring a quarter period from a lock point, and runs until lock is declared and then held for 100 cycles, checked on
  the waveforms.

`lock_cycles` is printed only when both runs pass. The behavioural ring's injection strength is not fitted yet: the
inject bench, which measures the lock range, is on the pending list.

![Lock transient](doc/lock_transient.png)

The plot is generated by `make plot-lock` (scripts/plot_lock.tcl) from the lock.csv that a loop run writes. The one
shown is from a run of the loop bench's settling flow at tt outside signoff on 2026-12-20 in which every block stayed
a transistor, through the netlist fault described in doc/notes/settling-netlist.md; `make loop-whole` now runs the
same on purpose. Its preset was fine code 267, 1.4% above the 800 MHz code (241.8) of the tuning run, its trim code 1
from the prerun. Lock was declared 63 reference cycles after the first pulse and held for 100 cycles, with 14.8 ps of
phase wander and a frequency error of 0.0037% on the waveforms (94039 points, 3355 s of one core). The code settled
at 216.5, 1.4% below the 800 MHz code, because the detector's zero lies outside the trim range
(doc/notes/detector-zero-offset.md). This is a record of one run, not a sign-off figure.

## Sign-off

The project is judged by `signoff`, a sign-off command installed on the machine (`signoff help`); it is a tool the
project needs, not part of it. `signoff run signoff/isovane.toml` runs every bench at the typical, slow and fast
corners and holds each figure to the specification's limits, which `signoff/isovane.limits.toml` carries unchanged.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list.

## Use

On a fresh machine of this kind (ngspice 45 with d_cosim, Icarus Verilog, Yosys, Tcl and the SKY130 kit under
PDK_ROOT), two commands do all the set-up:

| Command | What it does |
|---|---|
| `make loop` | builds the logic and runs the loop bench at tt (both runs), printing its figures |
| `make test` | the logic and measurement unit tests, then `signoff run signoff/isovane.toml` (what CI runs) |

Other targets:

| Target | What it does |
|---|---|
| `make bench BENCH=osc CORNER=ss` | one block bench at one corner |
| `make loop-behavioural` | the loop on behavioural blocks only, a development aid that never stands in for a block in a sign-off bench |
| `make loop-wrong` | the loop bench at tt started at the wrong-polarity lock point |
| `make loop-whole` | the settling run at tt with every block on transistors, about an hour |
| `make dr2` | the transistor run at zero detuning with div_align delayed by 0.3, 1.0 and 2.0 ns |
| `make plot-lock` | redraws doc/lock_transient.png from the lock.csv of `make loop-whole` (TRACE= names another) |

`.ci/run` installs what the tests use (gnuplot-nox) and runs `make test`.

## Sources

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a block; `isovane.spice` only connects them |
| benches/ | ngspice block benches, the loop bench (`loop.tcl`) and the behavioural blocks |
| logic/ | SystemVerilog of the sequencer, integrator and lock detection, its unit tests and the d_cosim wrapper |
| scripts/ | measurement library, loop deck generator, lock plot |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes |
| tests/ | measurement tests; tests/cases holds inputs the project wrote |

## CPU budget

One thread a run, on this machine, at tt:

| Run | Points | CPU |
|---|---|---|
| tuning run (band search, two fine points, two trims; one process) | 1861 a run | about 6 min |
| transistor run, 285 ns of the whole analog top with the logic | 15438 | 611 s |
| whole loop on transistors, to lock and 100 cycles held | 94039 | 3355 s |
| settling run at tt, to lock and 100 cycles held | 101876 | 1078 s |
| osc bench | | 8 min |
| divider, detector, pulse, buffer benches | | under 2 min each |

The sign-off run took 40 minutes on 8 cores, over the 30 minutes CI aims at, because the loop bench runs for about 35
minutes at each corner.
