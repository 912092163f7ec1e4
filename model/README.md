# Behavioural model

The model is a phase-domain ring written in Verilog-A (isovane_ring.va), compiled by OpenVAF and loaded into ngspice as
an OSDI device. Its state is the ring's phase in ring cycles, with no carrier, so a run costs a few time points a
reference cycle whatever the ring's frequency. The logic runs beside it through d_cosim, on Verilator in the model
bench and on Icarus Verilog in the logic and loop benches, whose checks need its unknown states. The Icarus wrapper is
logic/isovane_cosim.sv. The Verilator wrapper, logic/isovane_vlng.v, places the same nodes in two inputs of 22 bits and
two outputs of 19, because the Verilator shim takes at most 32 bits a port and orders ports by their storage width.
The last node of each direction is spare. The model bench (run.tcl) fits the model at its corner from short transistor
runs of the blocks and then runs the temperature ramp and the standby relock on it.

## Equations

The free-running frequency follows the band code B, the fine code F and the temperature T (C):

f = f_band0 (1 + fine_span F/1023) / (1 + band_slope B) (1 + temp_linear (T - 27) + temp_square (T - 27)^2) x frequency_scale

After the sleep input falls the ring stands still until wake_delay, and its frequency is then multiplied by the wake
curve 1 + wake_step exp(-(t - wake_delay)/wake_tau). From wake_release on, when the fine DAC's wake bypass lets go of
its filter, it is also multiplied by 1 + wake_offset exp(-(t - wake_release)/wake_offset_tau), the offset that the
bypass leaves on the filter node and its decay through the filter. While sleep is high the phase stands still and
the outputs to the logic are low.

The ring phase against the reference (theta, ring cycles) moves by the detuning f - N fref and is pulled back by the
injection at each reference edge. The pull is a function of the phase that repeats every half ring cycle, because a
pulse shorts a stage's true and complement nodes alike at both of its crossings (DR1):

pull(theta) = pull_offset + pull_sin1 arg(1 + b e^(iv)) / b, b = pull_steepness, v = 4 pi (theta + pull_shift)

The shape is bounded by |pull_offset| + pull_sin1 asin(b) / b and crosses zero once each way in a half cycle. With
pull_steepness 0 it is the sine of a weak injection. Toward 1 it becomes the sawtooth of a pulse that resets the stage
to the pulse's end: a straight fall through the lock point and a rounded return at the unstable point a quarter cycle
away. Its slope is nearly even between the two, so pull_offset moves the lock point along the fall without bending
the pull about it (design note "Phase response shape and the step comparison at tt").

theta = 0 is the stable lock point at zero detuning. With inj2_en low the pull is scaled by single_share. Two forms of
the phase equation are selected by the parameter sampled:

| sampled | Phase equation | Use |
|---|---|---|
| 0 | d theta/dt = f - N fref - fref pull(theta) | long runs with the logic: the pull is spread evenly over the cycle, which keeps the lock points, the lock range and the static phase exact but not the cycle-by-cycle settling |
| 1 | theta jumps by -pull(theta before the edge) at each reference edge, spread over the first edge_share of the cycle while the phase before the edge is held | the reference phase step, compared with the transistors cycle by cycle, and the standby run, whose lock count follows the settling cycle by cycle; the time step is held short about each edge only while injection is on and the ring is awake |

The divider counts the ring's phase. Its count offset c (ring cycles) is loaded at a reference edge while div_align is
high with the crossing nearest the edge, round(theta - div_invert/2). The count relaxes toward that crossing modulo N,
because the divided clock sees it only modulo N, so a restart after a long free run lands on the crossing as exactly
as one in lock. The divided edge's lead on the detector clock is
then (theta - c - div_invert/2), wrapped into one divided period, divided by N fref, plus the detector skew

skew = skew_offset + skew_trim_unit x units(det_trim) + skew_slope (T - 27)

where units(det_trim) is the sum of trim_weight0 to trim_weight4 over the set bits (1, 2, 4, 7 and 14, as in
det_delay), and early is high while that sum is positive (the ring is fast). pol is the raw tap at pulse 1, high while
cos(2 pi theta) > 0, so div_invert = not pol makes the divider count the same crossing from either lock point (DR17).
div_out is a smooth square wave at the divided clock's phase, ref_clk a square wave on the reference's edges.

## Ports

| Port | Dir | Unit | Use |
|---|---|---|---|
| ref_delay | in | ns | delay of the reference against its own grid (first rising edge at 2.5 ns, then every 10 ns); a step here is a reference phase step |
| temp | in | V = C | die temperature, so a ramp is a PWL source |
| sleep | in | V | power gating from the logic |
| inj_en, inj2_en | in | V | injection enables |
| band0 to band4, fine0 to fine9 | in | V | codes, bit k weighted 2^k, read as level/vdd |
| div_sel0, div_sel1, div_invert, div_align | in | V | ratio (00 /6, 01 /7, 10 and 11 /8), tap complement, divider restart |
| trim0 to trim4 | in | V | det_trim |
| ref_clk | out | V | the reference as the logic's clock; the time step lands on each edge |
| early, pol, div_out | out | V | to the logic, low in sleep |
| phase | out | V = ring cycles | ring phase against a fixed grid (theta before the reference delay is added); ph(k) lags it by k/6 cycle |
| detuning | out | V = % | free-running detuning f/(N fref) - 1 with the wake curve |

Digital inputs are read continuously, so a code changing through the dac_bridge's ramp moves the frequency linearly
between its two values. The device has four internal nodes (ring, held, count, awake_time) and needs `uic`.

## Parameters

| Parameter | Unit | Default | Meaning | From |
|---|---|---|---|---|
| vdd, fref | V, Hz | 1.8, 100e6 | logic level and reference frequency | bench |
| f_band0 | Hz | 1.05e9 | frequency at band 0, fine 0, 27 C | tuning fit |
| band_slope | 1/code | 0.06 | 1/f grows by this share of its band-0 value a band code | tuning fit |
| fine_span | | 0.27 | fine span over the whole code, a share of the fine-0 frequency | tuning fit |
| temp_linear, temp_square | 1/C, 1/C^2 | 0, 0 | temperature law at fixed codes | tuning fit |
| frequency_scale | | 1 | multiplies the frequency (a target no band reaches in the logic bench) | bench |
| pull_offset, pull_sin1 | ring cycles | 0, 0.06 | offset and amplitude of the pull at one reference edge, both pulses | response fit |
| pull_steepness, pull_shift | , ring cycles | 0, 0 | shape of the pull (from -1 to 1) and its phase, so that pull(0) = 0 | response fit |
| single_share | | 0.6 | pull of pulse 1 alone over both (not fitted) | assumed |
| skew_offset | s | -28.35e-12 | detector skew at det_trim 0 and 27 C, -14 units | assumed (see fits) |
| skew_trim_unit | s | 2.025e-12 | detector skew a trim unit, tt | pulse bench, tt |
| trim_weight0 to trim_weight4 | units | 1, 2, 4, 7, 14 | trim load of each bit | det_delay's schematic |
| skew_slope | s/C | 0 | detector skew against temperature, trim frozen | detector fit |
| skew_width | s | 0.5e-12 | width of the decision's threshold | |
| wake_delay, wake_step, wake_tau | s, , s | 10e-9, 0.3, 20e-9 | wake curve | wake fit |
| wake_offset, wake_release, wake_offset_tau | , s, s | 0, 0, 2e-6 | offset left by the fine DAC's wake bypass, from its release | wake fit, filter run |
| phase_start, count_start | ring cycles | 0.2, 3 | phase and divider count at time 0 | bench |
| sampled | | 0 | phase equation (table above) | bench |
| edge_share, hold_tau | cycles, s | 0.02, 20e-12 | span of the pull and hold of the phase when sampled = 1 | |
| divider_points | | 0 | with a value above 0, at least this many time points a reference cycle, so that div_out's edges are resolved for the logic's counter | bench |
| divided_delay | s | 0 | div_out's rising edge this long after the divided phase's zero | loop bench's divided-clock fit |
| divided_gain | | 2 | steepness of div_out, the tanh of this times the sine of the divided phase | loop bench, from the divided edge's 10-90% time |
| edge_window, edge_step | s, s | 0, 25e-12 | the time step is held to edge_step for edge_window after each reference edge | loop bench's settling run |

## Tcl procs

model.tcl holds the deck generator (namespace model), fit.tcl the transistor fits (namespace fit).

| Proc | Returns |
|---|---|
| `model::build ROOT FOLDER ?SIMULATOR?` | compiles isovane_ring.va and the logic into FOLDER; a dict with osdi and vvp (icarus, the default), or osdi, library and build_cpu (verilator, built by ngspice's vlnggen script with `--x-initial-edge`) |
| `model::deck TITLE SETTINGS` | the text of a deck of the model with the logic through d_cosim |
| `model::presets BAND FINE TRIM RATIO ?SEARCH?` | the logic inputs (a dict for SETTINGS inputs) of a start from presets, use_presets high and trim_search = SEARCH |
| `model::ngspice FOLDER NAME TEXT` | runs a deck in FOLDER; a dict with log, seconds, points and cpu (ngspice's analysis time); fails on any error line or a bad exit |
| `model::values LOG` | the name = value lines of a log as a dict |
| `model::step_response FOLDER OSDI PARAMETERS ?RATIO? ?STEP? ?CYCLES?` | the model alone, codes held at exactly N fref, after a reference step of STEP ring periods (default 1/8, N = 8, 20 cycles): a dict with step_ps and delay_ps, the output's delay against its place before the step, taken just before each reference edge from the first delayed one on (the first value is 0) |
| `fit::corner FOLDER TEMPERATURE` | runs the transistor fits (below) in FOLDER; a dict with parameters (for `model::deck` and `model::step_response`), law (the tuning law), figures and cpu. `fit::header`, `fit::netlist`, `fit::top`, `fit::vdd` and `fit::temperature` are set first |
| `fit::codes LAW TARGET TEMPERATURE` | the band whose code for TARGET (Hz) lies nearest mid scale at TEMPERATURE, and that code |
| `fit::response_edges PERIOD ?COUNT?` | the falling edge times of the response runs, one a run (default 12) |
| `fit::response_control PERIOD` | the control lines of the response runs, for a deck that has the sources vedge_at and vmode of `fit::deck` |
| `fit::response_read FOLDER EDGES LEVEL` | a dict with samples (a list of {phase gained}), spread and period, from the runs' wrdata files |
| `fit::shape SAMPLES` | the fitted shape (offset, amplitude, steepness, center) with residual, gap and peak; fails as listed under Fits |
| `fit::turn SAMPLES` | the samples, each gain read from the other crossing where that lies within turn_margin (0.05) of a quarter cycle and both neighbours in phase have its sign |
| `model::circuit_trim_weights PATH` | the multipliers of det_delay's trim capacitors xc0 to xc4 in a schematic |
| `fit::pull_terms SHAPE` | the model's pull_offset, pull_sin1, pull_steepness and pull_shift, and phase_zero |

SETTINGS of `model::deck` is a dict:

| Key | Default | Meaning |
|---|---|---|
| osdi, vvp or library | | from `model::build` |
| stop | | transient stop time |
| parameters | | model parameters over the defaults (a dict) |
| inputs | rst_n low until 20 ns, use_presets high, the rest low | logic inputs by wrapper name (ref_clk, early, pol and div_out come from the model), each a level in volts or a source such as `pwl(...)`; a level is tied digitally |
| temperature, ref_delay | 27, 0 | a level or a source (C, ns) |
| step | 5n | largest time step |
| saved | v(phase) v(detuning) v(lock) | vectors kept |
| control | | lines run after the transient (meas, echo) |
| rdata | 0 | 1 bridges rdata out |
| count | 0 | 1 bridges div_out to the logic; otherwise its input is tied low, which saves two time points a cycle and is right only while the logic does not count (use_presets high). A counting run also sets the parameter divider_points (for example 8) |

Every logic output is bridged to a node of its own name (band0, fine3, lock, ...). The reference reaches the logic as
its clock 100 ps after the edge and every other input 20 ps after it changes, so a decision made on the edge's time
point is registered on that edge (design note "Detector decision racing the logic's clock"). The logic's outputs reach
the model 2.5 ns after the reference edge and ramp over 2.45 ns. The model does not depend on where in the cycle a code
changes, and this timing lets the solver's step recover from each code change before the reference's falling edge.

## Fits

run.tcl makes one ngspice run of the transistor blocks at its corner from $SIGNOFF_HEADER and $SIGNOFF_NETLIST: bias,
fine_dac and ring_core with its twelve buffers and their loads (as the osc bench), ref_buffer, the two replica
receivers and both pulse generators, with the analog top's wire estimates. The inputs of the aligner, the divider
and det_delay are left off their nets.

| Quantity | Run | Fit |
|---|---|---|
| band_slope | band 0 and band 16 at fine 512, then the band that puts 800 MHz nearest mid scale, at the corner's temperature, each run to its fourth ph0 crossing (5, 7 and 6 ns at 25 ps steps) | a line of 1/f against the band code |
| fine_span | that band at fine 256 and 768 | the ratio of the two frequencies |
| temp_linear, temp_square | that band at fine 512 at -40, 27 and 125 C | a quadratic through the three |
| f_band0 | the above | the law referred to band 0, fine 0, 27 C |
| pull terms | the ring at its 800 MHz code with both pulses on and the reference held high: one run without an edge, then twelve runs from the same start, each with one falling reference edge (the edge that fires the replicas), 3 ns plus k/24 of a ring period, so the edges fall across half a ring period | each run's ph0 crossings from two ring periods after the edge against the free run's give the phase gained, taken within a quarter cycle since the pulses act alike at both crossings, and the free run gives the phase at the edge; the shape of the Equations by least squares, then theta = 0 moved to the stable zero (below) |
| skew_slope | replica A's delay from ref_p against a ring stage (T/6) at -40, 27 and 125 C | the slope of the difference, with sign reversed: det_delay copies the pulse path, tap buffer and divider, so what is left to drift is replica A against the stage that the tap's T/6 stands for |
| wake_delay, wake_step, wake_tau | sleep released at 5 ns with the 800 MHz codes held, 160 ns at 25 ps steps | the frequency of each ring cycle against its end value (the last ten cycles): wake_delay where the cycles become regular, the other two from a line through the log of the error between 0.3% and 30% |
| held frequency | the ring awake at the same codes for 30 ns, started with the off band plates at their settled levels | the mean frequency of the cycles from 12 to 30 ns |
| wake_release | the wake run | the fine DAC's wake signal falling through vdd/2 |
| wake_offset_tau | bias and fine DAC alone, awake at the 800 MHz fine code, output held at the ring's mean supply in the held run, 0.5 V stepped into vbn through a 400 kOhm kit resistor, 8 us | a line through the log of pfilter - pbase from 0.8 to 4.8 us after the step |
| wake_offset | the above | the end value against the held frequency, taken back to wake_release along exp(-t/wake_offset_tau) |

The response fit fails the bench, and with it every model figure, when the samples cannot support it: fewer than
eight samples, a gap between their phases wider than 0.1 ring cycle (a fifth of the response's period), a ring whose
phase still moves by more than 0.03 cycle over the crossings read after an edge, a fitted shape that reaches more than
1.5 times the largest sample (plus 0.005 cycle) between the samples, a fit that misses them by more than a quarter of
the largest sample rms, or a shape with no stable zero. The samples, the residual (fit_pull_residual), the widest gap
(fit_pull_gap) and the spread after the edges (fit_response_spread) are printed with the fit.

A gain is read between -0.25 and 0.25 cycle, so a ring that a pulse moves about a quarter cycle reads either sign
from a rounding, and both readings are the same state of the ring. Before fitting, a sample is read from its other
crossing when that reading lies within 0.05 cycle of a quarter cycle and both neighbours in phase have its sign
(fit::turn), and the checks above are made on the samples as turned. A sample next to the reset has a neighbour of
each sign and stays as read, because turning it moves the fitted reset and with it the pull about the lock point
(design note "Phase response shape and the step comparison at tt").

skew_offset is not fitted: the model puts the detector's zero at det_trim 16 at 27 C (skew_offset = -14
skew_trim_unit, code 16 being 14 units) and the bench searches the trim in lock (trim_search). skew_trim_unit is
det_delay's delay a unit of trim load at tt, the pulse bench's range from code 0 to code 31 (56.7 ps on the
schematic) over the 28 units of code 31. The same run prints 1.83 ps as its mean step, which is that range over 31
codes. The unit is about 3.4 ps at ss and 1.2 ps at ff, and the model keeps the tt value at every corner.
The trim weights are read from det_delay's schematic (circuits/det_delay.spice, the multipliers of xc0 to xc4)
when model.tcl is sourced, so the model follows the circuit. `model::trim_parameters` checks a weight list (five positive integers, each at most one more than the sum below it,
so that the search from the top reaches every load) and gives the model's trim parameters. single_share is not fitted
either.

## Use from the loop bench

The loop bench compares the model with the transistors after a reference phase step. At its corner it sources
model/model.tcl, model/fit.tcl and model/figures.tcl, sets the fit's header, netlist, top, vdd and temperature from
the signoff environment as run.tcl does, and calls

```
set fitted [fit::corner $folder $temperature]
set built [model::build $root $folder]
set response [model::step_response $folder [dict get $built osdi] [dict get $fitted parameters]]
```

`dict get $response delay_ps` is the output's delay after the step, one value a reference cycle over 20 cycles, for
a step of `dict get $response step_ps` (T/8 at N = 8, 156.25 ps). The model runs exactly at 800 MHz with the codes
held, so the tracking loop, which moves the code by at most 2 LSB a cycle, is left out of the comparison.

## Use in the loop bench's settling run

The settling run puts the ring in place of the analog top's oscillator and divider, beside transistor blocks
(benches/loop.tcl, scripts/loopdeck.tcl). The law and the pull come from the same bench's tuning run: the
frequency is a line through the start code's own frequency with the slope of the two fine points (band_slope 0,
so the band is held), and the pull terms are those of the tuning run's phase response. The run uses the averaged
form (sampled = 0) with the wake curve off.

The ring's absolute phase in ring cycles is N (fref t - 0.25) + v(phase), whatever ref_delay holds. The bench makes
the aligner's tap from it, and div_out carries divided_delay, so that its edge falls where the transistor divider's
does for the same phase. The detector's own output, early, is not used there.

## Model bench

`tclsh model/run.tcl` as the signoff bench `model` (outside signoff it runs at tt on the circuits, in build/model/run).

| Figure | Definition |
|---|---|
| ramp_detuning_pct | for N = 6, 7 and 8: the logic starts from presets at -40 C (the band and fine code that the fitted law gives for N fref at -40 C, trim searched in lock), holds -40 C until 3 us, then the temperature ramps to 125 C in 2 ms. The largest free-running detuning (the detuning output) during the ramp, over the three ratios, printed only if lock stayed high from the ramp's start to its end at every ratio |
| relock_cycles | N = 8 from presets at the corner's temperature, with the pull applied at each edge (sampled = 1): lock, then 1 ms asleep (sleep_req high) with the temperature moved by 10 C (down at ss, where 125 C is the top), wake, relock, then 1 ms asleep moving it back, wake and relock. Reference cycles from sleep_req falling to lock rising, the worse of the two wakes. Not printed when the loop does not lock again within 3 us of a wake, or when the wake fit failed |
| jitter_ps | what `python3 model/noise_budget.py --corner C --out DIR` prints as jitter_ps; nothing when the budget is absent |
| lock_range_pct | from the fitted pull: the smaller of the largest pull and the largest push, over N = 8 |

The ramp and the standby run start from presets rather than from a cold calibration: the band and fine searches by
counting take about fourteen windows of 2048 reference cycles, some 0.3 ms of model time and a minute of CPU more for
each run, and the presets are the codes that the calibration aims at. The trim is still searched in lock.

The fit's own figures are printed too (f_band0, band_slope, fine_span, temp_linear, temp_square, the pull terms,
skew_slope, the wake curve with fit_wake_offset_pct, the held frequency, the filter's time constant, the 800 MHz
codes).

## Results

Model figures on the schematic blocks of this release, from `signoff sim signoff/isovane.toml model --corner C` on
2026-12-22:

| Figure | ss | tt | ff | Limit |
|---|---|---|---|---|
| ramp_detuning_pct (N = 6, 7, 8) | 0.404, 0.429, 0.404 | 0.0880, 0.0869, 0.0875 | 0.191, 0.169, 0.191 | 0.75 |
| relock_cycles (first and second wake) | 47, 47 | 44, 42.9 | 46, 43.9 | 50 |
| fit_wake_offset_pct (at the bypass release) | -0.062 | -0.059 | 0.094 | |
| fit_filter_tau_us | 3.46 | 2.76 | 2.10 | |
| jitter_ps (noise budget, estimate) | 2.94 | | | 8 |
| lock_range_pct (fitted pull, N = 8) | 2.95 | 2.68 | 2.35 | |
| fit_pull_residual (cycle rms) | 0.0379 | 0.0112 | 0.0186 | |

Every ramp declared lock before its start and held it to its end. The lock range is the fitted shape's largest pull
and push over N, which at ss stands above the inject bench's figure from the stable part of the response.

## What the model leaves out

The pull is fitted once, at the 800 MHz code of the corner and N = 8, and used at every code and ratio. The fine
DAC is taken as linear, so its carry kicks (DR13, DR22) are absent, and 1/f is taken as linear in the band code. In
the averaged form (sampled = 0), which the ramps use, a phase error settles as a continuous first-order decay rather
than cycle by cycle, and the detector sees the phase at the logic's sampling edge rather than one reference cycle
earlier. Its decisions trail the code by about a cycle more than the transistors' do, which cost the standby run at
ss 12 cycles before it took the pull at each edge (design note "Relock at ss with the averaged pull"). skew_offset and
single_share are not fitted, and the detector's drift is replica A's alone (Fits). The pull is read from single
edges on a free ring, so what a pulse does to a ring that a pulse moved one reference cycle earlier is taken to be the
same. The wake curve starts at its fitted
line, so cycles more than 30% away from the end frequency in the first nanoseconds after wake_delay are not followed,
and the slow, irregular cycles that the transistor ring makes before wake_delay (20 to 65% of the end frequency at tt
and ff) are held still. The ss response has one edge phase (0.27 cycle) after which the ring lands 0.15 cycle later
than after every other edge (design note "Phase response fit at the slow corner"), and the fitted shape misses that
sample by about 0.1 cycle.


## CPU

CPU time (user and system, one thread) of the model bench on the schematic blocks, from `signoff sim
benches/blocks.toml model --corner C --out build/model_final_C` on this release's merged tree, measured while other
runs shared the machine. The logic runs on Verilator inside the ngspice process. The bench prints each part as
fit_cpu_s, build_cpu_s, rampN_cpu_s, relock_cpu_s and noise_cpu_s, with the time points of each model run, and the
sum as model_seconds.

| Run | ss | tt | ff |
|---|---|---|---|
| block fits (seven tuning points, thirteen response runs, the wake) | 305 | 316 | 521 |
| Verilator build of the logic | 16 | 16 | 20 |
| ramp at N = 6, 7, 8, 2 ms each | 110, 116, 124 | 110, 95, 96 | 138, 101, 100 |
| time points a ramp | 1.07 million | 0.99 million | 0.99 million |
| standby run, 2 ms asleep in two parts (406000 time points) | 90 | 83 | 71 |
| noise budget (model/noise_budget.py, at ss only) | 382 | | |
| whole bench | 1141 | 718 | 952 |

A locked ramp takes about 5 time points a reference cycle, at 0.08 to 0.12 ms each. The block fits are the largest
part and cost most at ff, where a point of the fit deck takes about 24 ms against 16 ms at ss (design note "CPU time
of the model bench with the logic in Icarus"). `option bypass=1` cut the ff fit deck's CPU by 22% in a dev run but
left the first response run without a crossing after its edge, so it is not used.
