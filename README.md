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

Every row of the specification except the logic's flow rows is measured by the sign-off run, on the schematic blocks
with estimated wire loads, or on the model where the row says so. The loop, model and standby figures at tt, ss and ff
are from `signoff sim signoff/isovane.toml BENCH --corner C` on the circuits of this release on 2026-12-22, as are
the osc, dac_step and inject figures at ff, which the earlier figures matched. The other figures are from the same
command on the circuits of the previous release, whose only change since is the fine DAC's wake dummy. Rows not met are
listed with their reasons in `signoff/pending`, which CI prints.

| Figure | Bench | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| lowest and highest frequency (MHz) | osc | 362, 1280 | 284, 1054 | 469, 1570 | at most 600, at least 800 |
| least band overlap (%) | osc | 87.7 | 82.1 | 91.5 | 10 |
| fine span less the drift from -40 to 125 C (%) | osc | 28.7 | 24.2 | 29.1 | 0 |
| ring slope at the 800 MHz codes (% per C) | osc | 0.025 | 0.014 | 0.021 | 0.05 (own row) |
| fine span (%), LSB (%), ten bits | osc | 29.5, 0.031 | 27.5, 0.029 | 32.4, 0.034 | 26, 0.06 (own rows) |
| largest ph0 kick of a fine step across 511/512 and 512/510 (ps) | dac_step | 2.70 | 2.54 | 2.54 | 3 (own row) |
| lock range at N = 8, both pulses, stable part of the phase response (%) | inject | 2.318 | 1.784 | 2.569 | 1.5 |
| lock range with both pulses over pulse 1 alone | inject | 2.165 | 1.967 | 2.058 | 1.6 (stretch) |
| worst replica error against a ring stage, N = 6, 7, 8 (ps) | inject | 15.35 | 36.07 | 18.88 | 3 (listed) |
| phase spacing error at 800 MHz, worst sample (ps) | phases, 16 samples at tt and ff, 8 of 16 run at ss | 19.39 | 24.90 | 12.47 | 6 |
| the same, locked at 700 and 600 MHz (ps) | phases_low, 4 samples at tt, 2 of 4 run at ss and ff | 15.33, 18.66 | 21.30, 23.80 | 10.50, 11.70 | 6 (own rows) |
| locked mean spacing error without mismatch, -0.13 to +0.13% (ps) | phases_systematic | 5.11 | 7.95 | 0.98 | 1.5 (own row) |
| count and sign of the correction, ten locked cycles | loop, transistor run | 8.0007, 9 of 9 | 7.9997, 8 of 9 | 7.9985, 8 of 8 | |
| reference spur on ph0 (dBc) | loop, transistor run | -38.38 | -33.05 | -45.06 | -32 |
| supply power of the analog blocks (mW) | loop, transistor run | 9.259 | 7.614 | 11.537 | 12 at tt |
| model against transistors after a T/8 reference step (%) | loop, transistor run and model | 4.89 | 11.49 | 2.10 | 20 |
| reference cycles to lock, held 100 cycles | loop, settling run (model ring, other blocks transistors) | 42 | 45 | 47 | 100 |
| residual detuning through -40 to 125 C in 2 ms, N = 6, 7, 8 (%) | model | 0.088 | 0.429 | 0.191 | 0.75 |
| cycles to lock after 1 ms asleep and 10 C, worst of +10 and -10 C | model, woken ring with the fitted filter offset | 44 | 47 | 46 | 50 |
| rms jitter, 10 kHz to 50 MHz, N = 8 (ps, estimate) | model, noise budget | | 2.94 | | 8 at ss (stretch 6) |
| wake to within 0.3% of the held frequency (ns) | standby | 69.9 | 92.4 | 59.1 | 100 (own row) |
| woken ring against the held frequency at the end of the run (%) | standby | -0.032 | -0.061 | 0.143 | |
| wake with div_invert held at 1: right count, restarts other than the logic's | standby | yes, 0 | yes, 0 | yes, 0 | yes, 0 (own rows) |
| supply current asleep with the reference running (uA) | standby | 6.69 | 7.43 | 6.71 | 5 at tt (stretch) |
| phases not parked and outputs not clamped asleep; restarts at power-up | standby | 0; 0 | 0; 0 | 0; 0 | 0; 0 (own rows) |
| failed checks of the logic bench; outputs unknown after reset | logic | 0; 0 | | | 0; 0 |
| ring core alone, band 0, 1.79 mA (MHz) | ring (ring_core configuration) | 1259 | 1175 | 1357 | 800 |

The osc, dac_step and ring figures are from the previous release's benches, which this release does not change. The
model's rows are from the phase-domain model fitted at each corner to short transistor runs in the same bench, and the
jitter is an estimate from simulated sensitivities and device noise: ngspice has no periodic noise analysis and its
devices are silent in transient.

### The loop bench

The whole loop on transistors takes over an hour of one core a corner, so the loop bench uses the specification's
two-run form. Its transistor run is the whole analog top with the logic in d_cosim, started in lock from a snapshot of
the free ring at the tuning run's zero-detuning code, with the first falling reference edge at the lock point read from
the phase response (doc/notes/loop-lock-start.md). The bench drives the restart and the polarity for four cycles and
estimates the trim from two probe cycles, and the logic then takes the pins and tracks ten reference cycles (count,
sign of the correction, spur, power, skew), after which the reference steps by T/8 and ten more cycles are compared
with the model's ring alone. The transistor run first solves the aligner, divider, detector and det_delay alone at
their held inputs, so the whole top's operating point starts with every node given and needs no gmin or source
stepping (19 s at ff, where it took 1010 s).

The settling run follows. Its oscillator and divider are the model's phase-domain ring, fitted at the corner from the
tuning run, with a divided clock that carries the tap buffer's and divider's delays fitted from the transistor run
(fit error 3.53, 4.42 and 3.29 ps at tt, ss and ff, against 5 ps). The reference buffer, bias, replica stages with
their follower supply, receivers, pulse generators, det_delay, aligner and detector are transistors, and the logic
runs in d_cosim. The logic searches the trim at the zero-detuning code, and is then restarted with the fine code 1%
high while the reference is moved so that the ring stands a quarter period from a lock point. lock_cycles counts from
that step to the logic's lock, and 100 held cycles are checked on the waveforms: the divided edge keeps its phase and
lies on the counted crossing. The model holds its time step to 25 ps for 2.4 ns after each firing edge, so the step
follows the transistor blocks' edges (doc/notes/settling-run-cost.md). The restart and the polarity read in this run
come from the logic. At tt, ss and ff it restarted once and locked on the counted crossing, so the watchdog did not act;
the logic bench's wrong-crossing starts exercise it.

The inject bench's lock range is the largest advance and retard within the stable part of the pulse pair's phase
response (chord slopes between -2 and 0). Near the largest advance the response is steeper than that, and a locked run
at tt at -2.8% slipped where the largest advance read 2.891% (doc/notes/inject-phase-response.md). Short locked runs at
+1.5% and -1.5% held at every corner.

The standby bench's wake row is judged against the frequency of the awake ring at the held codes, started with the
off band capacitors' plates at their settled levels. When the fine DAC's wake bypass lets go of its filter, 58 to 122
ns after the wake, a dummy on the filter node takes back the switches' charge, so the woken ring ends its run within
0.15% of the held frequency. The model carries what is left as an offset that decays with the filter's time constant
(doc/notes/wake-filter-offset.md).

### Benches outside the sign-off run

These hold no row of the specification and run by hand (`make bench BENCH=NAME CORNER=C`, configuration
benches/blocks.toml). Every figure is from the schematic blocks of earlier releases of the same circuits.

| Bench | Figure | tt | ss | ff |
|---|---|---|---|---|
| divider | clock to output at /8 (ps) | 525 | 697 | 408 |
| buffer | delay, rise and fall into 20 fF (ps) | 202, 46, 41 | 256, 59, 54 | 154, 37, 33 |
| detector | input-referred offset (ps) | -1.1 | 4.2 | -3.9 |
| pulse | largest trim step, trim range (ps) | 2.51, 56.7 | 4.15, 95.9 | 1.53, 33.0 |
| pulse | det_delay power (mW) | 0.561 | 0.468 | 0.723 |
| skew | equal crossings of detector clock and divided edge, trim code | near 22 | near 20 | below 0 |

`signoff sim benches/blocks.toml phases --corner C --samples 0` writes the phases benches' starting states
(benches/phases/), which the benches check against a key of the cells and deck, so a change in any of their cells,
the fine DAC among them, needs them written again.

The noise budget is an estimate from the impulse sensitivity of charge kicks in one transient and .noise at points of
the cycle, shaped by the injection's measured correction. Almost all of it is the current noise that the bias and fine
DAC feed into the ring (doc/notes/noise-supply-current.md). doc/phase_noise.png shows the budget by source from an
earlier ss run.

![Phase noise by source at ss](doc/phase_noise.png)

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

On a fresh machine of this kind (ngspice 45 with d_cosim, Icarus Verilog, Verilator, OpenVAF, Yosys, Tcl, Python 3
with NumPy and the SKY130 kit under PDK_ROOT):

| Command | What it does |
|---|---|
| `make test` | the logic and measurement unit tests, then `signoff run` on each configuration (what CI runs) |
| `make bench BENCH=osc CORNER=ss` | one bench at one corner, from the sign-off configuration or benches/blocks.toml |
| `make loop` | the loop bench at tt from power-up, then the settling run with det_delay on transistors, over an hour of one core |
| `make loop-wrong` | the same, started at the wrong-polarity lock point |
| `make loop-whole` | the settling run at tt with every block on transistors, about an hour |
| `make dr2` | the transistor run at zero detuning with div_align delayed by 0.3, 1.0 and 2.0 ns |
| `make plot-lock` | redraws doc/lock_transient.png from the lock.csv of `make loop-whole` (TRACE= names another) |
| `make plot-noise` | redraws doc/phase_noise.png from a noise budget's table (NOISE_TABLE=) |

`.ci/run` installs what the tests use (gnuplot-nox, Tcl), runs `make test` and prints its CPU and wall time. The
sign-off runs at most four simulations at once, because a time point of ngspice costs about half as much again when
eight share the machine.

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

CI must finish within 200 minutes of CPU, so that it also ends inside its 120 minutes on a 2-core machine. The table
gives each bench's share a corner from the architecture's budget and its logged CPU of one core (user and system) from
the runs named in the results. The loop, model and standby runs and the dac_step run at ff of this release were made
with six to nine other runs on the 8-core machine; the other figures are from the previous release's runs, made with
eight to ten other runs on a machine that took two to three times as long for the same runs:

| Bench | Share a corner | tt | ss | ff |
|---|---|---|---|---|
| osc | 3 min | 151 s | 118 s | 206 s |
| dac_step | 1.5 min | 81 s | 81 s | 37 s |
| loop, tuning, transistor run with the step, settling run | 14 min | 566 s | 488 s | 782 s |
| of it the settling run | | 190 s | 179 s | 324 s |
| model, fits, ramps and relock | 10 min | 475 s | 452 s | 507 s |
| noise budget, inside the model bench at ss | 5 min once | | 97 s | |
| inject | 6 min | 254 s | 192 s | 324 s |
| phases, 16 samples | 10 min | 16 x 59 to 90 s | 8 x 64 to 81 s | 16 x 72 to 189 s |
| phases_low, 4 samples | 3 min | 4 x 114 to 134 s | 2 x 129 to 132 s | 2 x 113 to 137 s |
| phases_systematic | | 170 s | 189 s | 282 s |
| standby, asleep and wakes | 3 min | 148 s | 115 s | 178 s |
| ring (ring_core configuration) | 0.6 min | 38 s | 36 s | 37 s |
| logic (once) | 4 min | 287 s | | |

The phases benches start each lock state from its own preset one ring period before a pulse, which took their CPU to
about 0.6 of the earlier form side by side on the same load (doc/notes/phases-bench-cost.md). The standby bench runs
on KLU with the fine DAC as its Norton equivalent in the count run (doc/notes/standby-bench-cost.md).

The verification run of this release, .ci/run in a fresh clone of 53ad665 with shared/ copied read-only beside it, an
empty HOME and CI=true, exited 0 with both configurations SIGNOFF OPEN (isovane 24 of 31 spec items passed, every miss
on the pending list) and took 1709 s of wall time and 6504 s of CPU (108 minutes), inside the cap of 200 minutes. In it
the phases benches gave 24.90 ps at ss over 16 samples, and phases_low 23.29 and 26.86 ps at ss over 4 samples at 700
and 600 MHz.

