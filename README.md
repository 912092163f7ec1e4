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
| least band overlap (%) | osc | 87.7 | 82.1 | 91.5 | 10 |
| fine span less the drift from -40 to 125 C (%) | osc | 28.7 | 24.2 | 29.1 | 0 |
| ring slope at the 800 MHz codes (% per C) | osc | 0.025 | 0.014 | 0.021 | 0.05 (own row) |
| fine span (%), LSB (%), ten bits | osc | 29.5, 0.031 | 27.5, 0.029 | 32.4, 0.034 | 26, 0.06 (own rows) |
| largest ph0 kick of a fine step across 511/512 and 512/510 (ps) | dac_step | 2.70 | 2.54 | 2.54 | 3 (own row) |
| div_invert set from pol; right count and sign of the correction | loop, transistor run | 1; yes | 1; yes | 0; yes | |
| detector trim after the in-lock search from 16; crossings apart there (ps) | loop, transistor run | 31; 13.7 | 28; 15.6 | 29; 11.4 | |
| reference spur on ph0 over the 16 tracked cycles (dBc) | loop, transistor run | -38.6 | -35.0 | -35.2 | -32 |
| supply power of the analog blocks over the same cycles (mW) | loop, transistor run | 9.25 | 7.60 | 11.53 | 12 at tt |
| reference cycles to lock, held 100 cycles | loop, settling run | not in CI | not in CI | not in CI | 100 |
| supply current asleep, reference running and held low (uA) | standby, analog top asleep | 6.69, 1.10 | 7.35, 2.02 | 6.68, 0.85 | 5 at tt (stretch) |
| phases not parked and outputs not clamped asleep; restarts at power-up | standby, analog top asleep | 0; 0 | 0; 0 | 0; 0 | 0; 0 (own rows) |
| failed checks of the logic bench; outputs unknown after reset | logic | 1; 0 | | | 0; 0 |
| ring core alone, band 0, 1.79 mA (MHz) | ring (ring_core configuration) | 1259 | 1175 | 1357 | 800 |

The loop bench uses the specification's two-run form, because the whole loop on transistors takes over an hour of
one core a corner. The sign-off run makes the first of the two runs. The settling run took 1281 s of one
core at ss in its present form and the transistor run takes 1531 to 2191 s a corner, together over the loop's share,
so the settling run is made by `make loop` outside CI and lock_cycles is listed.

- the transistor run: the whole analog top on transistors with the logic, from power-up at the codes for zero
  detuning that the bench's own tuning run finds, through the injection pull-in, the polarity read and the divider
  restart, the logic's search of the detector trim in lock with the integrator frozen, and 16 tracked reference
  cycles. It checks the count (one divided edge a reference cycle, within half a ring period of the detector clock)
  and the sign of the correction (the code follows the decisions and the divided edge moves onto the detector
  clock), and gives power and spur over the 16 tracked cycles and the detector's skew.
- the settling run: the oscillator (bias, fine DAC, ring core and its fourteen buffers) and the divider are the
  behavioural models of benches/behavioural, fitted to the tuning run at the same corner, and det_delay is a fixed
  delay at the transistor run's measured delay; ref_buffer, the pulse generators, the aligner and the detector stay
  transistors. It starts with the fine code 1% high, the transistor run's trim, and the ring a quarter period from
  a lock point, and runs until lock is declared and then held for 100 cycles, checked on the waveforms.

The aligner reads pol on a clock taken from replica B's trigger, one ring stage after pulse 1's, so that the sample
keeps clear of the counted tap's edges at every corner (doc/notes/loop-polarity-ss.md). The trim search ends at the
range's end at tt, because the detector's decision turns with the crossings 11 to 16 ps apart (listed, trim_search
and detector_offset).

### Benches run outside CI

These benches measure rows of the specification but take many times their share of CI's CPU (table below), so they
are run by hand (`make bench BENCH=NAME CORNER=C`, configuration benches/blocks.toml) and their rows stay listed.
Every figure in this table is from the schematic blocks except the model rows and the noise budget, which are model
and estimate; the Run column names the bench.

| Figure | Run | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| wake to within 0.3% of the held frequency (ns) | standby | 75.6 | 94.7 | 55.4 | 100 (own row) |
| wake with div_invert held at 1: right count, restarts other than the logic's | standby | yes, 0 | yes, 0 | yes, 0 | yes, 0 (own rows) |
| lock range, N = 8, both pulses (%) | inject, probes entered before the pulses, five cycles | no lock (injection_start) | 1.66 | 2.28 | 1.5 |
| the same, blocks before the reference buffer's sleep gate (%) | inject, probes from the last held phase | 2.28 | | | 1.5 |
| lock range with both pulses over pulse 1 alone | inject, the runs above | 2.00 (before the gate) | 1.83 | 2.00 | 1.6 (stretch) |
| worst replica error against a ring stage, N = 6, 7, 8 (ps) | inject | 15.7 | 35.9 | 19.1 | 3 (own row) |
| phase spacing error, worst sample (ps) | phases, 5, 2 and 2 of 16 samples | 11.8 | 13.4 | 7.0 | 6 |
| phase spacing locked at 700 and 600 MHz, worst sample (ps) | phases, same samples | 13.1, 19.6 | 23.9, 27.9 | 7.7, 12.3 | 6 (own row) |
| phase spacing without mismatch, locked at 800, 700, 600 MHz (ps) | phases | 4.2, 4.5, 6.6 | | | 6 |
| equal crossings of detector clock and divided edge, trim code | skew, N = 8, trim of 1, 2, 4, 7, 14 units | near 22 | near 20 | below 0 | |
| largest trim step, trim range (ps) | pulse | 2.51, 56.7 | 4.15, 95.9 | 1.53, 33.0 | 5 (own row) |
| det_delay power (mW), current asleep (uA) | pulse | 0.561, 0.075 | 0.468, 0.261 | 0.723, 0.056 | 0.3 at tt (own row) |
| residual detuning through -40 to 125 C in 2 ms, N = 6, 7, 8 (%) | model | 0.077 | 0.365 (earlier blocks; fit check fails now) | 0.083 | 0.75 |
| cycles to lock after 1 ms asleep and 10 C (worst of +10, -10 C) | model | 47 | 62 (earlier blocks, before the clock bridge) | 47 | 50 |
| rms jitter, 10 kHz to 50 MHz (ps, estimate) | model bench | not run | 2.54 | not run | 8 at ss |
| the same, with the injection path from .noise (ps, estimate) | noise budget alone | 3.13 | 2.93 | 3.01 | 8 at ss |
| model against transistors after a reference step of T/8 (%) | loop, transistor run with the step | 4.02 | 2412 (before the single-edge fit) | not run | 20 |

The inject bench's probes after a lost one now start at the ring's phase before the pulses and run five cycles
(doc/notes/inject-lock-probes.md). At tt on the present blocks its lock transients, which start with the reference
high, find the receiver behind replica A stuck with trig_a high, so no pulse fires (doc/notes/inject-tt-start.md,
listed as injection_start).

The noise budget is an estimate from the impulse sensitivity of charge kicks in one transient and .noise at points of
the cycle, shaped by the injection's measured correction; ngspice has no periodic noise analysis and its devices are
silent in transient. Almost all of it is the current noise that the bias and fine DAC feed into the ring
(doc/notes/noise-supply-current.md), and the injection path adds 1.2 to 1.5 ps an edge (doc/notes/noise-injection-path.md).
doc/phase_noise.png shows the budget by source from its ss run.

![Phase noise by source at ss](doc/phase_noise.png)

The model's figures are from `signoff sim benches/blocks.toml model --corner C` on 2026-12-21, with the pull fitted
from single edges on a free-running ring. The tt and ff runs were made on this release's blocks after the verification
run, with a 100 ps bridge on the logic's clock, so that a decision no longer reaches the logic at the same instant as
its clock (it had made every ff ramp lose lock, doc/notes/model-decision-clock-race.md), and with the trim's weighted
bits. The ss figures are from the blocks before the reference buffer's sleep gate and before the clock bridge; on
this release's blocks the ss run stopped at the fit's own check, the response missing its samples by 0.094 cycle rms
(doc/notes/model-pull-fit-ss.md).

Block benches (`make bench BENCH=NAME CORNER=C`, schematic blocks):

| Bench | Figure | tt | ss | ff |
|---|---|---|---|---|
| divider | clock to output at /8 (ps) | 525 | 697 | 408 |
| divider | pol sample after the tap's rise (ps), aligner clocked from replica B | 365 | | |
| buffer | delay, rise and fall into 20 fF (ps) | 202, 46, 41 | 256, 59, 54 | 154, 37, 33 |
| detector | input-referred offset (ps) | -1.1 | 4.2 | -3.9 |

The buffer and detector benches were not run again in this release; the phase buffer and bbpd are unchanged.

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
| `make loop` | the loop bench at tt in its two-run form, transistor run and settling run, about 40 minutes of one core |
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
| osc | 151 s | 118 s | 206 s | yes |
| dac_step | 81 s | 81 s | 87 s | yes |
| loop, tuning, trim search and transistor run | 2024 s | 1531 s | 2191 s | yes |
| standby, analog top asleep | 44 s | 44 s | 45 s | yes |
| logic (once) | 182 s | | | yes |
| ring (ring_core configuration) | 38 s | 36 s | 37 s | yes |
| loop, transistor run with the T/8 step | 2534 s | 2181 s (before the single-edge fit) | not run | no |
| loop, settling run | | 1281 s | | no |
| standby, with the wakes | 962 s | 935 s | about 1400 s | no |
| inject, both searches | 935 s (before the five-cycle entries) | 776 s | 1054 s | no |
| phases, one of 16 samples, and the code search once a corner | 325 to 387 s, 141 to 189 s | 225 to 274 s | 400 to 562 s | no |
| model, fits, ramps and standby run | 1075 s | 1060 s | 1169 s | no |
| noise budget, inside the model bench at ss | 367 s | 422 to 454 s | 752 s | no |
| skew, one case | 560 to 627 s | 559 s | 1163 s | no |

.ci/run printed 2195 s of wall time and 6559 s of CPU (109 minutes, user and system) for the whole of CI, in a fresh
clone of commit e743ea4 on this 8-core machine on 2026-12-21, with both configurations ending in SIGNOFF OPEN
(isovane: 13 of 25 specification items passed). The commits after it change documents and a bench run outside CI.
