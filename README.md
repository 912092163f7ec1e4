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
ring_core -> 6 tap buffers -> tap5 or tap2 (div_invert) -> divider /6,7,8 -> bbpd -> early -> logic
logic: sequencer, ftl integrator, lock detection -> band, fine, inj_en, div_sel, div_invert, div_align, det_trim
```

## Results

Every figure below comes from the transistor schematics with estimated wire loads (no layout is drawn yet), in the run
named beside it. Rows not met yet are listed with their reasons in `signoff/pending`, which CI prints.

RESULTS_TABLE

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
| `make loop` | builds the logic and runs the closed loop on transistors at tt, printing its figures |
| `make test` | the logic and measurement unit tests, then `signoff run signoff/isovane.toml` (what CI runs) |

Other targets: `make bench BENCH=osc CORNER=ss` runs one block bench at one corner, `make loop-behavioural` closes the
loop on behavioural blocks (a development aid that never stands in for a block in a sign-off bench), `make loop-wrong`
starts the loop at the wrong-polarity lock point, and `make dr2` runs the loop with div_align delayed by 0.3, 1.0 and
2.0 ns. `make plot-lock` redraws the lock transient. `.ci/run` installs what the tests use (gnuplot-nox) and runs
`make test`.

## Layout of the sources

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block; `isovane.spice` only connects them |
| benches/ | ngspice block benches, the loop bench (`loop.tcl`) and the behavioural blocks |
| logic/ | SystemVerilog of the sequencer, integrator and lock detection, its unit tests and the d_cosim wrapper |
| scripts/ | measurement library, loop deck generator, plot script |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes |
| tests/ | measurement tests; tests/cases holds inputs the project wrote |

## CPU budget

BUDGET_TABLE
