# Isovane logic

Synthesisable SystemVerilog clocked by ref_clk (100 MHz) with an asynchronous active-low reset rst_n. The logic
calibrates the ring by counting, turns injection on, tracks with the ftl integrator, declares and loses lock, puts the
analog blocks to sleep and wakes them, and holds a small register block.

| File | Module | Function |
|---|---|---|
| isovane_logic.sv | isovane_logic | top: sleep_req synchroniser, sequencer, counter, integrator, lock detection, registers |
| isovane_sequencer.sv | isovane_sequencer | power-up, band and fine search, injection, polarity and restart, trim search, tracking, standby |
| isovane_counter.sv | isovane_counter | Gray counter clocked by div_out, synchronisers on both reference edges, count windows, slip count in lock |
| isovane_ftl.sv | isovane_ftl | frequency-tracking integrator driving the fine code |
| isovane_lock.sv | isovane_lock | lock declaration and loss on the decisions |
| isovane_registers.sv | isovane_registers | register port |
| isovane_nodes.sv | isovane_nodes | d_cosim node map around isovane_logic |
| isovane_cosim.sv | isovane_cosim | ngspice d_cosim wrapper for Icarus Verilog |
| isovane_vlng.v | isovane_vlng | ngspice d_cosim wrapper for Verilator (the model bench) |

## Ports

| Port | Dir | Width | Use |
|---|---|---|---|
| ref_clk, rst_n | in | 1 | clock, asynchronous reset; rst_n stays low until the fine DAC has settled, at least 25 us after vdd is within its range |
| early | in | 1 | detector decision: 1 when the divided edge came before the detector clock (ring fast) |
| pol | in | 1 | raw divider tap sampled by the aligner at pulse 1 |
| div_out | in | 1 | divided ring, counted by the Gray counter |
| sleep_req | in | 1 | standby request, synchronised by two flops |
| wr, addr, wdata | in | 1, 4, 8 | register write, sampled on ref_clk |
| use_presets | in | 1 | start from the preset inputs and skip the count (tie low in the product) |
| band_preset, fine_preset, trim_preset, ratio_preset, trim_search | in | 5, 10, 5, 2, 1 | presets for use_presets |
| band, fine | out | 5, 10 | band and fine codes |
| inj_en, inj2_en | out | 1 | injection enables; inj2_en is low in single injection |
| div_sel | out | 2 | 00, 01, 10 divide by 6, 7, 8 |
| div_invert, div_align | out | 1 | divider tap selection, restart armed a cycle ahead |
| det_trim | out | 5 | detector clock trim, a larger code delays the detector clock |
| sleep | out | 1 | gates bias, ring, divider and detector |
| lock, cal_fail | out | 1 | status |
| rdata | out | 8 | register read data, one cycle after addr |

## Sequencer

With use_presets low the sequencer calibrates by counting.

| Step | Cycles | Action |
|---|---|---|
| preset | 1 | div_sel from the ratio register, injection off |
| power-up wait | 8 | the bias and ring settle; it covers only a reset released with the fine DAC settled, at least 25 us after vdd is within its range |
| calibration start | 1 | band 16, fine 512, det_trim 16 (or the trim override), div_sel from the ratio register |
| band search | 5 windows | successive approximation from the band MSB with the fine code at 512; a bit is kept while the ring runs at or above the target |
| fine search | 9 windows | successive approximation from the fine MSB down to bit 1; a bit is kept while the ring runs at or below the target, and bit 0 is then set |
| last count | 1 window | the code found, counted over 8192 cycles and moved by the error |
| pull-in | 4 or more | inj_en and inj2_en high, until three pol reads in a row agree |
| restart | 1 | div_invert = not pol, div_align high for this cycle only |
| settle | 2 | integrator frozen |
| trim search | 2 a code | in lock with the integrator frozen (below) |
| tracking | until loss | integrator enabled, lock detection, count windows of 64 cycles in lock |

The power-up wait does not cover the fine DAC's filter. Its wake bypass fires only when sleep falls, and the logic
resets with sleep low, so after a slow supply ramp the filter node, tied to vdd by its 5 pF, relaxes through the
filter resistor with a time constant of about 2 us. After a 2 us ramp from 0 with sleep low, the DAC's output current
is 0.18 to 0.19 of its final value 50 ns after the ramp and comes within 1% of it 16.7, 21.0 and 12.8 us after the ramp
at tt, ss and ff (one transient of the schematic bias and fine DAC at each corner's held fine code, output at the
ring's mean supply), which sets the 25 us of the port table. A reset released as the supply arrives after a
slow ramp fails: the calibration counts the ring while its current is still rising, ends in a faster band near the
bottom of the fine range, and a 2 ms temperature ramp then drives the fine code to its end and loses lock.

Each code change waits 8 cycles before its count window. A window counts div_out edges against reference cycles, so
the target needs no ratio term: the ring is on target when the divided clock makes one edge a reference cycle. Band
windows run 256 cycles and fine windows 2048 cycles (0.05%). A window ends early, at any power of two from 256 cycles,
once the count lies more than two edges from the cycles elapsed, which no sampling phase can produce. One LSB of the
fine code is about 0.03% of f, so the search stops after bit 1 and takes the odd code of the pair it found.

A decision taken over 2048 cycles with the target within 0.05% of its trial code can go either way and leave the
search up to about 2 LSB off. The trim is searched at the counted code, where a count error reads as skew, so the code
found is counted once more over 8192 cycles (0.012%). The count error e, in edges, moves the code by e/2 LSB, rounded
toward zero and limited to 8 LSB, which takes an LSB as 2 edges of 8192 (0.024%). A last window that ends early at
4096 cycles or less scales the error by the cycles it missed. The calibrated code is then within about 0.012% plus
half an LSB of the target.

The fine search can end within 8 LSB of either end of the fine range (below 8 or above 1015). Below 8 the ring is fast
even at the bottom of the range, so the band is raised by one (slower) and the fine search repeated; above 1015 it is
lowered by one. With no band left in that direction (band 31 or band 0), or after a move the other way, the sequencer
stops with cal_fail high and injection off. A target that no band reaches ends the same way at band 0 or band 31.
The fine output then holds the search's result (1023 for a ring slow at the top of band 0, 1 for one fast at the
bottom of band 31). cal_fail holds until a calibrate write, a sleep and wake, or reset.

The trim search starts from mid scale (or from trim_preset with use_presets). Each code is held for two cycles and the
second decision is used, because the decision of the cycle after a change can still be taken on the old trim. early
lowers the trim and a late decision raises it, one step at a time, until the decision reverses or the trim reaches
an end (status bit trim at end). From mid scale it takes at most about 32 cycles.

With use_presets high at reset release the searches are skipped: band, fine and det_trim come from the presets and
div_sel from ratio_preset (11 is taken as 10), then power-up wait, pull-in, restart, the trim search only when
trim_search is high, and tracking. The integrator is enabled 7 cycles after inj_en rises when pol agrees at once, and its first
update lands on the next edge.

pol is the raw divider tap sampled by the aligner at pulse 1, ahead of the div_invert selection, so div_invert = not
pol does not depend on the div_invert held. It is taken only once the injection holds the ring. The read of the first
pull-in cycle is dropped, because no pulse has acted on the ring yet, and the restart waits for three reads in a row
that agree, two cycles apart at the ends. A ring that still slips through the pulses changes pol every half ring
period of slip, so it keeps the sequencer in the pull-in step. With the ring held, the restart comes on the fourth
pull-in cycle as before, so the wake spends no cycle on the check. div_align leaves a flip-flop one reference cycle
before the aligner retimes it.

## Lock and recalibration

| Condition | Rule |
|---|---|
| declared | two consecutive windows of 8 decisions, counted from the last gear change, each with decisions both ways and the fine code within 8 to 1015 throughout |
| lost | 64 equal decisions in a row, fine at 0 or 1023, or a slip count of two in one direction within three 64-cycle windows |
| watchdog | no lock within 256 cycles of the restart, or, before that lock, the fine code more than 64 LSB from the code at the restart |

The Gray count is read by two synchronisers, one whose first flop samples on the falling reference edge and one on
the rising edge. The count windows of the calibration use the first. The slip count uses both and runs from the
cycle lock is declared, and only while it holds, because the ring may slip cycles while it is pulled in. Each cycle
it adds the edges each synchroniser counted less one to the error of the current 64-cycle window, and keeps the
errors of the two windows before it. Loss is declared in the cycle the sum of the three reaches two either way, so it
is not held back to a window's end.

A divided edge that sits on one sampling edge can move that synchroniser's count by one at each end of the span, and
the two ends together by one at most, while the other synchroniser, half a cycle away, reads it exactly. The
sampling phase therefore never reaches two. A ring that slips is read once its divided edge has crossed both
sampling edges, which takes at least half and at most one divided cycle of slip in either direction, wherever the
locked edge sits against the reference. An added or a missing divided edge is read by both and is a loss at once.

The watchdog runs from injection on, restarts its count at the divider restart and stops at lock. Its code range of
64 LSB is about 2% of f at the 800 MHz codes (1.5% at the logic bench's ring law), near the lock range, and leaves
room for a start 1% from the code counted. A divider left on the wrong crossing sees the divided
edge half a ring period from the detector clock, so the decisions run one way, and the watchdog catches either the
code leaving the range or the missing lock. Once locked, tracking moves the code freely.

On loss, or when the watchdog fires, the sequencer turns injection off and calibrates again from the calibration start.
With use_presets high a loss returns to the pull-in step with injection kept on and the codes held, and the slip count
is not judged, so a bench that leaves div_out unconnected tracks as before. The watchdog with use_presets high returns
to the preset step and reloads the presets.

## Standby

| Step | Cycles | Action |
|---|---|---|
| request | 2 | sleep_req through the synchroniser |
| park | 1 | injection off, integrator frozen, lock low |
| asleep | while sleep_req | sleep high; band, fine and det_trim held |
| wake wait | wake register, 10 after reset | sleep low, the bias and ring settle |
| pull-in, restart, settle | 7 with pol held | as in the sequencer, without the trim search |
| tracking | | from the 4 LSB step |

A sleep request is taken in any step. A wake before the calibration finished starts it again.

## Registers

Writes take effect on the ref_clk edge that samples wr. rdata is registered and shows the register addressed on the
previous cycle. Unused addresses and bits read 0.

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0 | control | read, write | [1:0] ratio (00 /6, 01 /7, 10 /8, 11 as /8), [2] trim search, [3] single injection (inj2_en low), [7] calibrate (write 1: calibrate again now, reads 0) | 0x06 |
| 1 | override | read, write | [0] band, [1] fine, [2] trim: skip that search and use the code below | 0x00 |
| 2 | band code | read, write | [4:0] | 0 |
| 3 | fine code low | read, write | [7:0] fine code bits 7 to 0 | 0x00 |
| 4 | fine code high | read, write | [1:0] fine code bits 9 and 8 | 0x02 |
| 5 | trim code | read, write | [4:0] | 16 |
| 6 | wake wait | read, write | [7:0] cycles from sleep low to injection on | 10 |
| 8 | status | read | [0] lock, [1] cal_fail, [2] sleep, [3] inj_en, [4] calibrated, [5] trim at end | |
| 9 | step | read | [3:0] sequencer step (below) | |
| 10 | band | read | [4:0] band output | |
| 11 | fine low | read | [7:0] fine output bits 7 to 0 | |
| 12 | fine high | read | [1:0] fine output bits 9 and 8 | |
| 13 | trim | read | [4:0] det_trim output | |
| 14 | recalibrations | read | [7:0] losses of lock and watchdog firings, saturating at 255 | 0 |

The ratio, single injection and trim search fields are taken when a calibration starts. The override codes apply
with use_presets low.

| Step code | Step |
|---|---|
| 0 | preset |
| 1 | power-up wait |
| 2 | calibration start |
| 3 | code settle |
| 4 | count window |
| 5 | pull-in |
| 6 | restart |
| 7 | settle |
| 8 | trim search |
| 9 | tracking |
| 10 | calibration failed |
| 11 | park |
| 12 | asleep |
| 13 | wake wait |

## Integrator

The accumulator holds 10 integer and 4 fraction bits; fine is its integer part, saturating at 0 and 1023. Each enabled
cycle, early = 1 subtracts the step and early = 0 adds it. The step starts at 4 LSB and halves at each reversal of the
decisions down to 1/4 LSB. One LSB is about 0.03% of f, so the steps run from about 0.12% to 0.008% of f, the
architecture's schedule of 2 to 1/8 LSB of a nine-bit code of the same span. A halving loads the midpoint of the
accumulator values at the last two reversals; at the first reversal, with one point only, the half step lands on the
midpoint of the two codes either side of it. gear_change pulses for one cycle after each halving. While not enabled the code is held, the step returns to 4 LSB and the reversal history
is cleared. load takes the preset with fraction 0 and returns the step to 4 LSB.

## Co-simulation

Build, from the project root:

```
iverilog -g2012 -s isovane_cosim -o build/logic/isovane_cosim.vvp logic/isovane_*.sv
```

d_cosim (simulation="ivlng") maps its input list onto to_logic and its output list onto from_logic, node k to bit [k].
ngspice's Icarus shim carries at most 32 bits a port, so each vector continues in a second port (to_logic_upper,
bits 32 to 42, and from_logic_upper, bits 32 to 36); d_cosim fills the ports in order, so the node lists are unchanged.
Fine bit 9 is the last node of each list, so every other node keeps the place it had with a nine-bit code. The node
map below is isovane_nodes, which both wrappers instantiate. Each wrapper only packs its shim's ports, and the
Verilator wrapper's packing is given in Behavioural model.

| to_logic bit | Signal |
|---|---|
| 0 | ref_clk |
| 1 | rst_n |
| 2 | early |
| 3 | pol |
| 4 | div_out |
| 5 | sleep_req |
| 6 | wr |
| 7 to 10 | addr[0] to addr[3] |
| 11 to 18 | wdata[0] to wdata[7] |
| 19 | use_presets |
| 20 to 24 | band_preset[0] to band_preset[4] |
| 25 to 33 | fine_preset[0] to fine_preset[8] |
| 34 to 38 | trim_preset[0] to trim_preset[4] |
| 39, 40 | ratio_preset[0], ratio_preset[1] |
| 41 | trim_search |
| 42 | fine_preset[9] |

| from_logic bit | Signal |
|---|---|
| 0 to 4 | band[0] to band[4] |
| 5 to 13 | fine[0] to fine[8] |
| 14 | inj_en |
| 15 | inj2_en |
| 16, 17 | div_sel[0], div_sel[1] |
| 18 | div_invert |
| 19 | div_align |
| 20 to 24 | det_trim[0] to det_trim[4] |
| 25 | sleep |
| 26 | lock |
| 27 | cal_fail |
| 28 to 35 | rdata[0] to rdata[7] |
| 36 | fine[9] |

The adc_bridge feeding ref_clk needs in_low = in_high: a bridge output passing through x gives the logic two rising
edges. The vvp file name in sim_args is opened from ngspice's working folder. cosim_smoke.sp changes to that folder
before the transient, taken from `ngspice -D logic_build=DIR` or else build/logic beside the deck's own folder:

```
ngspice -b logic/cosim_smoke.sp
```

It prints the codes after reset, after injection on and after 30 reference cycles (fine 512, then band 22, fine 812,
trim 5 and rdata 22 from the band register with inj_en high, then fine 764 after twelve 4 LSB steps with early held
high).

## Tests

```
tclsh logic/run_tests.tcl [build folder, default build/logic]
```

compiles and runs every logic/tests/test_*.sv in Icarus, writes a log per test, and exits non-zero if a test fails or
cannot be compiled or run. Each test prints PASS and FAIL lines and ends with `N passed, M failed`. The tests of the
whole logic include logic_harness.svh (its ports, left unknown until a test sets them, the clock and the instance), and
those that record each cycle also include cycle_records.svh.

| Test | Covers |
|---|---|
| test_ftl | frozen until enabled, 4 LSB steps, halvings to 1/4 LSB, midpoint loads, gear pulses, carries through bit 9, saturation, a static loop |
| test_lock | declaration after two windows, restart at a gear change, guard on all ten bits, loss after 64 equal decisions and at either end |
| test_sequencer | the preset start: step order for pol = 0 and 1, one-cycle div_align, tracking only after the restart, ratio codes, lock, loss and relock |
| test_watchdog | pol = 0 and 1 read after three agreeing reads with the ring held or slipping for 3 and 9 cycles, the code leaving the range both ways with either pol and the presets reloaded, no lock within 256 cycles, a ramp tracked beyond the range once locked, wakes with div_invert held at 0 and 1 restarting on the fourth pull-in cycle |
| test_calibration | around a ring whose divided clock follows the codes: cold starts at N = 6, 7, 8, a slow and a fast target that no band reaches, the guard at the top of band 0 and a code just outside it, a guard move to the next band, a gap between bands, overrides, a frequency step with loss by the slip count and recalibration, sleep and wake with the codes held, reset in the middle of the search |
| test_counter | early ends at 256 to 4096 cycles, whole 2048 and 8192-cycle windows near the target, a stopped div_out, a restart mid-window, counter wrap, one bit a step of the Gray code, the slip count (none on target with edges on either reference edge or 1 ns after the falling one, none with edges jittered about either reference edge, one added and one dropped edge, half-cycle phase steps late and back, two late or two early within three windows and two 280 cycles apart, rings 2% fast and slow from either reference edge, 5% and 0.5% fast, 0.2% fast beyond three windows, a stopped div_out) |
| test_registers | reset values, write and read-back with reserved bits, the calibrate pulse, status and read-only fields, unused addresses |
| test_reset | every output known in reset with unknown inputs and after release |
| test_cosim | bit order of both vectors and their second ports, a register write, sleep, the preset trim search |

`tclsh logic/reset_bench.tcl FOLDER` runs test_reset alone and prints `unknown_outputs = N`.

## Bench

`tclsh benches/logic_bench.tcl FOLDER [CASE ...]` closes the logic's loops around the phase-domain model in ngspice
through d_cosim, one ngspice process a case, and prints each check, each case's pass or fail, and `failures = N`, the
number of failed checks. A failing check stays in the count. When a case cannot be simulated (an ngspice error, a
missing trace), the other cases still run and the bench then exits non-zero without the figure.

| Case | Run |
|---|---|
| cold6, cold7 | the ratio written through the register port, cold start by counting, the last count's error, lock, the control register read back |
| reset_cold8 | reset asserted during the band search, then a cold start at N = 8 |
| unreachable | the ring at 0.35 of its speed: cal_fail at band 0 and fine 1023, injection never on |
| guard | 800 MHz at fine 1019 of band 0, inside the guard: cal_fail |
| standby_step | a start from the override registers, two sleeps in which the die warms by 5 C and cools back (0.5% each), each wake with the codes held, lock within 50 cycles of sleep_req falling and held for 1000, then a 3% frequency step: loss within 130 cycles, recalibration by counting, lock at the new band |
| step2, step5 | a start from the override registers, a step of 2% or 5%, loss within 130 cycles, and a relock from override codes written for the new temperature before the step |
| wrong_high, wrong_low, wrong_small | a start from the override registers with the fine code 1% high, 1% low or 0.3% high and the trim search off, then the reference delayed by half a ring period after the restart, which leaves the divider on the other crossing with the ring held: the watchdog calibrates again within 257 cycles, the next restart follows pol, lock, detuning within 0.13% |
| wrong_high_ahead, wrong_low_ahead, wrong_large_ahead | as above with the reference advanced by half a ring period, which turns the decisions the other way, from 1% high, 1% low and 1.4% low |

The model runs with a fixed ring law rather than a corner's fit (f_band0 1.504 GHz, band_slope 0.06, fine_span
0.27), so the expected band and fine code of each case follow from that law, and with a pull of 0.12 ring cycles a
reference edge, which holds the specification's 1.5% of detuning at N = 8. The standby case adds a temperature slope of 0.1% a
degree. The bench limits ngspice's time step to 1 ns, so that div_out, up to about 240 MHz during a search, is
resolved for the count. The reset test prints `unknown_outputs = N` first, from `logic/reset_bench.tcl`.

The last run of the whole bench (`signoff sim signoff/isovane.toml logic --out build/full5`, model) printed
`unknown_outputs = 0` and `failures = 0`:

| Case | Checks | Failed | Simulated | Points | CPU (s) |
|---|---|---|---|---|---|
| cold6 | 10 | | 212 us | 213779 | 32.4 |
| cold7 | 10 | | 212 us | 213776 | 41.6 |
| reset_cold8 | 12 | | 232 us | 233784 | 47.5 |
| unreachable | 5 | | 45 us | 45101 | 12.5 |
| guard | 5 | | 115 us | 115101 | 22.9 |
| standby_step | 21 | | 245 us | 251272 | 46.7 |
| step2 | 6 | | 7 us | 8145 | 1.7 |
| step5 | 6 | | 7 us | 8033 | 1.7 |
| wrong_high, wrong_low, wrong_small | 7 each | | 5 us each | 5935, 6025, 5917 | 1.3, 1.1, 1.1 |
| wrong_high_ahead, wrong_low_ahead, wrong_large_ahead | 7 each | | 5 us each | 5868, 5982, 5985 | 1.2, 1.2, 1.2 |

Injection came on 201 us after reset in the cold starts, of which the last count takes 82 us. The last count left
errors of 0.0146%, 0.0019% and 0.0001% at N = 6, 7 and 8, and the loops settled at 0.038%, 0.048% and -0.023% of
detuning. The wakes relocked in 49 and 48 cycles. Lock was lost 42, 41 and 12 cycles after steps of 2, 3 and 5%,
and the design note "Late loss of lock after a frequency step" gives the loss rule's figures over the sampling
phase. The watchdog turned injection off 21 cycles after the restart when the decisions drove the code through zero
detuning, and 73 cycles after it when they drove the code away and the ring slipped. The bench's simulations took
214 s of CPU, and the whole sign-off run 253 s (210 s user, 42 s system) on a machine shared with about a dozen other
ngspice runs. Every case ran the points of the run before, within 1.3% where the loss came earlier, so the rise
from 145 s comes from the machine's load.
