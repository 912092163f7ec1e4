# Behavioural blocks

Each file holds a behavioural model of one analog block with the same subcircuit name and ports, in the same order, as
its transistor version in circuits/, so that a deck includes either. The models use B-sources and XSPICE
digital parts, and never go into circuits/ or a signoff bench. They are fast enough to close the whole loop with the
logic in d_cosim, and keep the delays, swings and tuning laws of the transistor blocks within the architecture's
budgets.

| Block | Model |
|---|---|
| ring_core | Each of the six ring nodes is a tanh transconductor from the preceding node plus a cross-coupled one from its complement, into a load conductance that holds it to about 13-87% of vring. Every term is written in units of vring and the stage current goes with vring squared, so the node waveform in units of vring is fixed and runs at a rate proportional to vring; vring is a 1.3 kohm load fed by fine_dac, so the free-running frequency is exactly linear in the DAC current (below). The band bank acts as node capacitance by lowering the drive, with no switched capacitor. Injection switches are 300 ohm conductances across stage 1 and stage 2, smooth in the gate voltage above the node common mode; every node carries 2 fF of switch junction, the off dummy's on stage 3. Pulse 2 follows pulse 1 by one replica stage, the multiple-input injection of Chien and Lu, "Analysis and Design of Wideband Injection-Locked Ring Oscillators With Multiple-Input Injection", Section II-B. Replica A (from ref_p/ref_n) and replica B (from replica A) are the same node model on the same band and current, so their delay tracks T/6. sleep stops the current and pulls every node low. |
| fine_dac | Current into vring of ibase x (1 + span x code/511) at vbn = 0.6 V, scaled by vbn, off in sleep; ibase = 0.874 mA, span = 0.28. |
| bias | vbn = 0.6 V, 0 V in sleep, settling with a 10 ns time constant. |
| ref_buffer | Threshold at mid supply, two RC stages and 300 ohm drivers; ref_p in phase with ref_in, ref_n its complement. |
| phase_buffer | tanh comparator of inp against inn, two equal poles setting the delay and a tanh slicer giving out directly; out in phase with inp, low in sleep. delay_ps (180) and edge_ps (50, 10-90%) are parameters. |
| pulse_gen | in AND NOT(in delayed), gated by en; the delay node charges slowly while in is high and resets fast. |
| det_delay | A ramp starts at the pulse's trailing edge with a time constant set by t0..t3; its crossing fires a 2 ns one-shot on clk. The pin carries the gate of the replica switch. |
| aligner | XSPICE flip-flops: pol samples tap 250 ps after trig rises, restart samples div_align at trig. |
| divider | XSPICE count: tap select by invert, a 3-bit count with sel1 sel0 = 00, 01, 10 giving /6, /7, /8 (11 as /8), out high for the first floor(N/2) counts, reset in sleep. The output edge is timed in analog from the selected tap (two delay stages of two poles, then a latch passing the counted level while the delayed tap is high), so it does not move with the time step; out and outb come from the latch through complementary tanh slicers. delay_ps (500, tap to out) and edge_ps (40, 10-90%) are parameters. |
| bbpd | XSPICE flip-flop: early = (inp > inn) at clk rising, held to the next rising edge. |

## Divider restart

The first selected tap rising edge E0 that sees restart high, after a previous edge saw it low, loads count 1. out then
rises at E0 + (N - 1) + kN tap edges, on the edges in step with the one just before E0. The restart is retimed by the
aligner at pulse 1's trigger, one tap edge after the counted crossing that lies next to pulse 1, so this count keeps the
divided edge on that crossing and beside the detector clock. A count that put out's rising edge on E0 itself would
leave it one ring period after the detector clock.

## Tuning law

With injection off, the free-running frequency at band code B is exactly

f = kf x I / (1 + B x cunit / cnode),    I = ibase x (1 + span x code/511) x vbn/0.6 V

with I the current fine_dac drives into vring. ring_core holds `.param kf=1.554e12 cunit=4.5f cnode=78f`: kf is the
frequency per ampere at band 0 (1.554 MHz per uA), cunit the band step and cnode each node's whole capacitance with its
four buffer inputs and wire, so band 16 has kf x 0.52 = 808 MHz/mA. `.param rload=1.3k period=2.2562` sets vring = I x
rload and the oscillation period in the node's own time unit (cnode/(alpha vring)), measured once on this model, from which
the stage current constant alpha follows. fine_dac holds `.param ibase=0.874m span=0.28` on its own line, so a fit of the
transistor ring's f(code) at one band gives ibase and span directly. Steps of 10 ps put f within 0.02% of steps of 5 ps.

## Figures at 1.8 V

| Quantity | Value |
|---|---|
| free-running frequency, band 16, fine 0 / 242 / 256 / 511 | 706 / 800 / 805 / 904 MHz (span 25% of the centre) |
| band 15 and 17 at fine 256 | 830 and 782 MHz; band 0 at fine 256: 1549 MHz |
| band 8, fine 0 / 256 / 511 | 929.3 / 1059.6 / 1189.4 MHz, f/I equal within 0.01% |
| ref_buffer, ref_in to ref_p | 61 ps |
| replica A and B stage delay at 800 MHz | 182 and 200 ps |
| phase_buffer delay from the node crossing, 10-90% edges into 20 fF | 180 ps rising and falling, 49 ps |
| pulse_gen delay and width | 19 ps, 90 ps |
| det_delay, trailing edge to clk | 60 ps at trim 0, 124 ps at trim 7; clk high 2 ns |
| divider, tap edge to out, 10-90% edges | 501 ps, 41 ps |
| aligner and bbpd flip-flops | 70 ps, inputs 20 ps |

## Closed loop

loop.sp includes the analog top and these blocks, drives ref_in with a 100 MHz PULSE through 50 ohm with 150 ps edges,
loads each phase with 20 fF and runs the logic in d_cosim (0.5 ns clock to output) through adc_bridge inputs (20 ps) and
dac_bridge outputs (50 ps edges). Band 16 and fine 262 put the free-running ring 1% fast of 800 MHz, N = 8 (ratio
preset 10), and det_trim 7 centres the detector when the divider's delay matches det_delay's model (below). The ring starts from a .ic away from both lock points.

Build the logic and run from the work tree's root:

```
iverilog -g2012 -s isovane_cosim -o build/behavioural/isovane_cosim.vvp logic/isovane_*.sv
ngspice -b benches/behavioural/loop.sp
```

The deck links isovane_cosim.vvp into the folder it runs in, from build/behavioural or from the folder given with
`-D logic_build=DIR`. It prints lock_cycles (reference cycles from reset release to lock), lock_time_ns, lock_held
(1 if lock stayed high to the end) and fine_code_end, and writes loop_waves.txt in the run folder: a header line, then one row a time point with
time, ph0, ref_in, lock and fine0 to fine8.

Run at 1.8 V on one thread, 1.5 us:

| Models and options | Time points | Run time | Result |
|---|---|---|---|
| divider delay_ps=500 | 179 205 (119 per ns) | 10 min 48 s | no lock, fine code walks down to 163 |
| divider delay_ps=230 (253 ps) | 178 884 (119 per ns) | 10 min 3 s | lock 49 cycles after reset release (502 ns), held, fine 256 |
| the same, tran 10p 1.5u 0 25p | 149 297 (100 per ns) | 10 min 4 s | lock after 48 cycles, held, fine 257 |
| the same with .option xtrtol=7 | 70 995 (47 per ns) | 4 min 7 s | lock after 44 cycles, held, fine 257 |

det_delay's model puts the detector clock 60 to 124 ps after the replica pulse, matched to a divided edge about 250 ps
after the tap; the transistor det_delay instead adds the fixed delay of the transistor divider. With the divider at its
500 ps the detector clock therefore falls about 250 ps early, the decisions no longer split around the lock point
and the fine code runs off. A
closed loop on these models needs delay_ps=230 in divider.spice or the same fixed delay added in det_delay's model.
With it, tracking pulls the fine code from 262 to 256, 0.7% above the free-running 800 MHz point at 242.

`tran 10p` caps the step at 10 ps, so the deck cannot go below 100 points per ns whatever the models. ngspice also cuts
trtol from 7 to 1 whenever XSPICE parts are present, which doubles the points on the smooth ring and buffer waveforms;
`.option xtrtol=7` keeps it. On the ring with its 14 buffers alone, at steps of at most 25 ps, that is 83 points per ns
with trtol 1 and 41 with 7.
