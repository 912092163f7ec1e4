# Isovane logic

Synthesisable SystemVerilog clocked by ref_clk (100 MHz) with an asynchronous active-low reset rst_n.

| File | Module | Function |
|---|---|---|
| isovane_logic.sv | isovane_logic | top: sequencer, ftl integrator and lock detection |
| isovane_sequencer.sv | isovane_sequencer | power-up, presets, injection, polarity, divider restart, tracking |
| isovane_ftl.sv | isovane_ftl | frequency-tracking integrator driving the fine code |
| isovane_lock.sv | isovane_lock | lock declaration and loss |
| isovane_cosim.sv | isovane_cosim | ngspice d_cosim wrapper, one input and one output vector |

## Sequencer

| Step | Cycles | Outputs |
|---|---|---|
| preset | 1 | band, fine, det_trim and div_sel from the preset inputs, injection off |
| power-up wait | 8 | the bias and ring settle at the preset codes |
| pull-in | 4 | inj_en and inj2_en high |
| restart | 1 | div_invert = not pol, div_align high for this cycle only |
| settle | 2 | integrator still frozen |
| tracking | until lock is lost | integrator enabled, lock detection running |

pol is the raw divider tap t5 sampled by the aligner at pulse 1, ahead of the div_invert selection, so div_invert = not pol
does not depend on the div_invert held. div_align leaves a flip-flop one reference cycle before the aligner retimes it.
From inj_en rising to the first integrator update is 7 cycles. On loss of lock the sequencer returns to the pull-in step
with injection kept on, checks the polarity and restarts the divider again. ratio_preset 00, 01, 10 gives /6, /7, /8;
11 is taken as 10. sleep and cal_fail are held low.

## Integrator

The accumulator holds 9 integer and 4 fraction bits; fine is its integer part, saturating at 0 and 511. Each enabled
cycle, early = 1 subtracts the step and early = 0 adds it. The step starts at 2 LSB and halves at each reversal of the
decisions down to 1/8 LSB. A halving loads the midpoint of the accumulator values at the last two reversals; at the first
reversal, with one point only, the half step lands on the midpoint of the two codes either side of it. gear_change pulses
for one cycle after each halving. While not enabled the code is held, the step returns to 2 LSB and the reversal history
is cleared. load takes the preset with fraction 0 and returns the step to 2 LSB.

## Lock

| Condition | Rule |
|---|---|
| declared | two consecutive windows of 8 decisions, counted from the last gear change, each with decisions both ways and the fine code within 8 to 503 throughout |
| lost | 64 equal decisions in a row, or fine at 0 or 511; lost pulses for one cycle |

## Co-simulation

Build, from the project root:

```
iverilog -g2012 -s isovane_cosim -o build/logic/isovane_cosim.vvp logic/isovane_*.sv
```

d_cosim (simulation="ivlng") maps its input list onto to_logic and its output list onto from_logic, node k to bit [k].

| to_logic bit | Signal |
|---|---|
| 0 | ref_clk |
| 1 | rst_n |
| 2 | early |
| 3 | pol |
| 4 to 8 | band_preset[0] to band_preset[4] |
| 9 to 17 | fine_preset[0] to fine_preset[8] |
| 18 to 21 | trim_preset[0] to trim_preset[3] |
| 22, 23 | ratio_preset[0], ratio_preset[1] |

| from_logic bit | Signal |
|---|---|
| 0 to 4 | band[0] to band[4] |
| 5 to 13 | fine[0] to fine[8] |
| 14 | inj_en |
| 15 | inj2_en |
| 16, 17 | div_sel[0], div_sel[1] |
| 18 | div_invert |
| 19 | div_align |
| 20 to 23 | det_trim[0] to det_trim[3] |
| 24 | sleep |
| 25 | lock |
| 26 | cal_fail |

The adc_bridge feeding ref_clk needs in_low = in_high: a bridge output passing through x gives the logic two rising
edges. The vvp file name in sim_args is opened from ngspice's working folder. cosim_smoke.sp changes to that folder
before the transient, taken from `ngspice -D logic_build=DIR` or else build/logic beside the deck's own folder:

```
ngspice -b logic/cosim_smoke.sp
```

It prints the fine code and inj_en after reset, after injection on, and after 30 reference cycles (fine 256, then the
preset 300 with inj_en high, then 276 after twelve 2 LSB steps with early held high).

## Tests

```
tclsh logic/run_tests.tcl [build folder, default build/logic]
```

compiles and runs every logic/tests/test_*.sv in Icarus, writes a log per test, and exits non-zero if a test fails or
cannot be compiled or run. Each test prints PASS and FAIL lines and ends with `N passed, M failed`.

| Test | Covers |
|---|---|
| test_ftl | frozen until enabled, 2 LSB steps, halvings to 1/8 LSB, midpoint loads, gear pulses, saturation, a static loop |
| test_lock | declaration after two windows, restart at a gear change, guard, loss after 64 equal decisions and at either end |
| test_sequencer | step order for pol = 0 and 1, one-cycle div_align, tracking only after the restart, ratio codes, lock, loss and relock |
| test_reset | every output known in reset with unknown inputs and after release |
| test_cosim | bit order of both vectors |
