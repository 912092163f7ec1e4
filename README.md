# Isovane

Isovane is an 800 MHz injection-locked clock multiplier in SKY130 at 1.8 V. It multiplies a 100 MHz reference by
N = 6, 7 or 8 and gives six phases T/6 apart to a 3x oversampling receiver. Two narrow pulses a reference cycle lock a
three-stage pseudo-differential ring: pulse 1 shorts stage 1 at its crossing, and pulse 2, one replica-stage delay
later, shorts stage 2 at its own, so both land at the same point of the ring's cycle (Chien and Lu, "Analysis and
Design of Wideband Injection-Locked Ring Oscillators With Multiple-Input Injection", IEEE JSSC 2007, Section II-B).
A bang-bang tracking loop keeps the free-running frequency centred in the lock range.

```
ref_in -> ref_buffer -+-> replica A (1 stage)  -> receiver -+-> pulse_gen 1 -> inj1 (stage 1)
                      |                                      +-> aligner (pol, restart)
                      +-> replica B (2 stages) -> receiver --> pulse_gen 2 -> inj2 (stage 2)
                      +-> det_delay (copies of receiver, pulse, tap buffer, divider; 5-bit trim) -> bbpd clk
                      +-> ref_clk -> logic
bias -> fine_dac -> ring_core (3 stages, band banks, injection switches and dummy, replicas on a follower supply)
ring_core -> 6 phase buffers -> ph0..ph5 (20 fF each)
ring_core -> 6 tap buffers -> tap5, or tap2 with div_invert -> divider /6,7,8 -> bbpd -> early -> logic
logic: sequencer, counter, ftl integrator, lock detection, standby, registers
       -> band, fine, inj_en, inj2_en, div_sel, div_invert, div_align, det_trim, sleep
```

Every block is a hand-written SPICE subcircuit on the kit's devices (circuits/), with estimated wire loads and junction
areas. The pulses fire on the reference's falling edge, which replica A's inversion brings to the ring's counted
crossing. The logic (logic/) is synthesisable SystemVerilog, simulated with the analog blocks through ngspice's d_cosim
and Icarus Verilog. The model (model/) is a phase-domain Verilog-A ring compiled by OpenVAF, with the same logic beside
it. No block is drawn yet, so every transistor figure below is from the schematics.

## Results

Figures from the sign-off configuration's benches, each run with `signoff sim signoff/isovane.toml BENCH --corner C`
on 2026-12-21 on the tree of this release (schematic blocks). Rows not met yet are listed with their reasons
in `signoff/pending`, which CI prints.

| Figure | Bench | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| lowest and highest frequency (MHz) | osc | 362, 1280 | 284, 1054 | 469, 1570 | at most 600, at least 800 |
| least band overlap (%) | osc | 87.8 | 82.4 | 91.6 | 10 |
| fine span less the drift from -40 to 125 C (%) | osc | 28.8 | 24.3 | 29.0 | 0 |
| ring slope at the 800 MHz codes (% per C) | osc | 0.025 | 0.014 | 0.022 | 0.05 (own row) |
| fine span (%), LSB (%), ten bits | osc | 29.6, 0.031 | 27.6, 0.029 | 32.4, 0.034 | 26, 0.06 (own rows) |
| largest ph0 kick of a fine step across 511/512 and 512/510 (ps) | dac_step | 2.70 | 2.54 | 2.54 | 3 (own row) |
| right count and sign of the correction, 16 tracked cycles | loop, transistor run | yes | yes, on the wrong crossing | yes | |
| detector clock against the divided edge at trim 16 (ps) | loop, transistor run | 9.3 | 516 | 11.6 | |
| reference spur on ph0 over the 16 tracked cycles (dBc) | loop, transistor run | -33.4 | -22.5 | -37.7 | -32 |
| supply power of the analog blocks over the same cycles (mW) | loop, transistor run | 9.27 | 7.56 | 11.52 | 12 at tt |
| reference cycles to lock, held 100 cycles | loop, settling run | not in CI | not in CI | not in CI | 100 |
| failed checks of the logic bench; outputs unknown after reset | logic | 2; 0 | | | 0; 0 |
| ring core alone, band 0, 1.79 mA (MHz) | ring (ring_core configuration) | 1259 | 1175 | 1357 | 800 |

The loop bench uses the specification's two-run form, because the whole loop on transistors takes over an hour of
one core a corner. The sign-off run makes the first of the two runs; the settling run now takes about an hour of one
core a corner itself, with det_delay's copies on transistors, so it runs by `make loop` outside CI and lock_cycles is
listed:

- the transistor run: the whole analog top on transistors with the logic, from power-up at the codes for zero
  detuning that the bench's own tuning run finds, through the injection pull-in and the divider restart, to 16
  tracked reference cycles. It checks the count (one divided edge a reference cycle, within half a ring period of the
  detector clock) and the sign of the correction (the code follows the decisions and the divided edge moves onto the
  detector clock), and gives power and spur over the 16 tracked cycles and the detector's skew. The trim is held at
  mid scale: det_delay's zero lies outside the trim range (signoff/pending, trim_search), so the logic's search, which
  the logic bench runs around the model, would only run to the end of the range.
- the settling run: the oscillator (bias, fine DAC, ring core and its fourteen buffers) and the divider are the
  behavioural models of benches/behavioural, the oscillator fitted to the tuning run at the same corner and the tap
  buffer's and divider's delays to the transistor run; ref_buffer, the pulse generators, det_delay, the aligner and
  the detector stay transistors. It starts with the fine code 1% high, the transistor run's trim, and the ring a
  quarter period from a lock point, and runs until lock is declared and then held for 100 cycles,
  checked on the waveforms.

`lock_cycles` is printed only when both runs pass. The count, sign and spur figures above are from the transistor
runs of `signoff sim` at each corner. At ss the run set div_invert to 0
and counted tap5's crossing, half a ring period from the one the detector clock is set for, so the decisions all
went one way and the code walked from 386 to 322 (doc/notes/loop-polarity-ss.md, listed as loop_polarity).

### Benches run outside CI

These benches measure rows of the specification but take many times their share of CI's CPU (table below), so they
are run by hand (`make bench BENCH=NAME CORNER=C`, configuration benches/blocks.toml) and their rows stay listed.
Every figure in this table is from the schematic blocks except the model rows and the noise budget, which are model
and estimate; the Run column names the bench.

| Figure | Run | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| wake to within 0.3% of the held frequency (ns) | standby | 75.6 | 94.7 | 55.4 | 100 (own row) |
| wake with div_invert held at 1: right count, restarts other than the logic's | standby | yes, 0 | yes, 0 | yes, 0 | yes, 0 (own rows) |
| phases not parked, outputs not clamped asleep | standby | 0 | 0 | 0 | 0 (own row) |
| supply current asleep, reference running and held low (uA) | standby | 35.5, 1.10 | | | 5 at tt (stretch) |
| lock range, N = 8, both pulses (%) | inject, 6 um injection switches | 2.19 | 1.56 | 2.19 | 1.5 |
| lock range with both pulses over pulse 1 alone | inject, same runs | 2.19 | 1.56 | 2.19 | 1.6 (stretch) |
| worst replica error against a ring stage, N = 6, 7, 8 (ps) | inject, drives set for the falling edge | 15.6 | 36.0 | 18.9 | 3 (own row) |
| phase spacing error, worst sample (ps) | phases, 5, 2 and 2 of 16 samples, 2 um switches, nine-bit DAC | 11.2 | 6.4 | 6.9 | 6 |
| phase spacing without mismatch, locked at 800, 700, 600 MHz (ps) | phases | 1.7, 3.0, 3.4 | 2.0, 2.5, 2.7 | 1.8, 3.3, 5.8 | 6 |
| detector clock after the divided edge at trim 16; after the search (ps) | skew, N = 8 | +2.4; -1.5 at code 14 | +7.8 and +1.7 on two cycles; not settled | +27.4; +9.5 at code 0 | 10 after the search |
| residual detuning through -40 to 125 C in 2 ms, N = 6, 7, 8 (%) | model | 0.244 | no lock (pull fit) | 0.18 (nine bits) | 0.75 |
| cycles to lock after 1 ms asleep and 10 C (worst of +10, -10 C) | model | 48 | no lock (pull fit) | 52.9 (nine bits) | 50 |
| rms jitter, 10 kHz to 50 MHz (ps, estimate) | noise budget, first-cut bias and fine DAC | 13.5 | 12.3 | 22.7 | 8 at ss |
| the same, ten-bit fine DAC with its filter | noise budget alone; model bench at ss | 2.58 | 2.55; 2.92 | not run | 8 at ss |
| model against transistors after a reference step of T/8 (%) | loop, transistor run with the step | 99.6 | 2412 | not run | 20 |

The noise budget is an estimate from the impulse sensitivity of 20 charge kicks in one transient and .noise at 12
points of the cycle, shaped by the injection's measured correction; ngspice has no periodic noise analysis and its
devices are silent in transient. Almost all of it is the current noise that the bias and fine DAC feed into the
ring (doc/notes/noise-supply-current.md). The ten-bit fine DAC carries a low-pass filter on the base mirror's gate
with a wake bypass, which brings it to 2.6 ps at ss (doc/notes/fine-dac-noise-filter.md). doc/phase_noise.png shows
the budget by source from its ss run on the first-cut bias and fine DAC, before the filter.

![Phase noise by source at ss](doc/phase_noise.png)

The model's figures at tt and ss ran on the ten-bit fine code on 2026-12-21; at ss the pull that the model fits from
the inject runs is not a phase response (doc/notes/model-pull-fit-ss.md), so no ramp locked there. The ff figures are
from the nine-bit code of the previous release. The step comparison ran with `tclsh benches/loop.tcl transistor step`
(doc/notes/loop-model-step.md).

Block benches (`make bench BENCH=NAME CORNER=C`, schematic blocks):

| Bench | Figure | tt | ss | ff |
|---|---|---|---|---|
| pulse | trim span and largest step (ps) | 62.2, 2.95 | 105.2, 4.69 | not run |
| pulse | det_delay power (mW), current asleep (uA) | 0.563, 0.074 | 0.470, 0.261 | not run |
| divider | clock to output at /8 (ps) | 525 | 697 | 408 |
| buffer | delay, rise and fall into 20 fF (ps) | 202, 46, 41 | 256, 59, 54 | 154, 37, 33 |
| detector | input-referred offset (ps) | -1.1 | 4.2 | -3.9 |

The divider, buffer and detector benches were not run again in this release; the divider, the phase buffer and bbpd are unchanged.

## Sign-off

The project is judged by `signoff`, a sign-off command installed on the machine (`signoff help`); it is a tool the
project needs, not part of it. `make test` runs `signoff run` on each configuration in signoff/:

| Configuration | Kind | Holds |
|---|---|---|
| signoff/isovane.toml | models | every row of the specification on the schematic blocks, the loop and the logic, at tt, ss and ff; it includes signoff/isovane.limits.toml, which carries the specification's limits unchanged, and adds the project's own rows |
| signoff/ring_core.toml | analog | the ring core alone, band_high_drawn on the drawn block; it includes signoff/ring_core.limits.toml. The ring core is not drawn yet, so the row is listed |

The last line of each run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list.

## Use

On a fresh machine of this kind (ngspice 45 with d_cosim, Icarus Verilog, OpenVAF, Yosys, Tcl, Python 3 with NumPy and
the SKY130 kit under PDK_ROOT):

| Command | What it does |
|---|---|
| `make test` | the logic and measurement unit tests, then `signoff run` on each configuration (what CI runs) |
| `make loop` | the loop bench at tt in its two-run form, transistor run and settling run, about an hour |
| `make bench BENCH=osc CORNER=ss` | one bench at one corner, from the sign-off configuration or benches/blocks.toml |
| `make loop-wrong` | the loop bench at tt started at the wrong-polarity lock point |
| `make loop-whole` | the settling run at tt with every block on transistors, about an hour |
| `make dr2` | the transistor run at zero detuning with div_align delayed by 0.3, 1.0 and 2.0 ns |
| `make plot-lock` | redraws doc/lock_transient.png from the lock.csv of `make loop-whole` (TRACE= names another) |
| `make plot-noise` | redraws doc/phase_noise.png from a noise budget's table (NOISE_TABLE=) |

`.ci/run` installs what the tests use (gnuplot-nox, Tcl), runs `make test` and prints its CPU and wall time.

## Sources

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a block; `isovane.spice` only connects them |
| benches/ | ngspice and Tcl benches, the loop bench (`loop.tcl`), the behavioural blocks of the settling run, and benches/blocks.toml |
| logic/ | SystemVerilog of the sequencer, counter, integrator, lock detection, standby and registers, its unit tests and the d_cosim wrapper |
| model/ | the phase-domain Verilog-A ring, its fits and bench, and the Python noise budget |
| scripts/ | measurement library and deck generators |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | design review, design notes, plots |
| tests/ | measurement tests; tests/cases holds inputs the project wrote |

## CPU budget

CI must finish within 200 minutes of CPU, so that it also ends inside its 120 minutes on a 2-core machine. Logged CPU of
one core a corner (user and system), from the runs above and the notes they name, on a loaded 8-core machine:

| Bench | tt | ss | ff | In CI |
|---|---|---|---|---|
| osc | 432 s | 317 s | 656 s | yes |
| dac_step | 92 s | 75 s | 104 s | yes |
| loop, tuning and transistor run | 1670 s | 1370 s | 1979 s | yes |
| loop, transistor run with the T/8 step | 2918 s | 2181 s | not run | no |
| loop, settling run | about an hour | about an hour | about an hour | no |
| logic (once) | 247 s | | | yes |
| ring (ring_core configuration) | 38 s | 30 s | 36 s | yes |
| standby, with the div_invert wake | 962 s | 935 s | about 1400 s | no |
| inject, both searches | 1573 s | 1290 s | 1243 s and 927 s in two runs | no |
| phases, one of 16 samples | 304 to 378 s | 302 to 323 s | 422 to 426 s | no |
| model, fits and runs | 1716 s | 1598 s | 1484 s (nine bits, no noise budget) | no |
| noise budget | 589 s | 544 s | not run | no (inside model) |
| skew, one case | 752 s | 642 s | 1414 s | no |

.ci/run printed 1960 s of wall time and 6557 s of CPU (109 minutes, user and system) for the whole of CI, in a fresh
clone on this 8-core machine on 2026-12-21, with both configurations ending in SIGNOFF OPEN.
