# Behavioural blocks

Each file holds a behavioural model of one analog block with the same subcircuit name and ports, in the same order, as
its transistor version in circuits/, so that a deck includes either. The models use B-sources and XSPICE
digital parts and never go into circuits/. The older settling run of `make loop` takes the oscillator (bias, fine_dac,
ring_core, phase_buffer) and the divider from here, fitted at its corner to the transistor runs of the same bench,
with every other block on transistors except det_delay. The loop deck writes det_delay's stand-in itself: a lossless
line that delays the reference's falling crossing to the detector clock by the delay measured on the same bench's
transistor run at its searched trim, because poles cannot give a fixed delay of 1 to 3 ns.

| Block | Model |
|---|---|
| ring_core | Each of the six ring nodes is a tanh transconductor from the preceding node plus a cross-coupled one from its complement, into a load conductance that holds it to about 13-87% of vring. Every term is written in units of vring and the stage current goes with vring squared, so the node waveform in units of vring is fixed and runs at a rate proportional to vring; vring is a 1.3 kohm load fed by fine_dac, so the free-running frequency is exactly linear in the DAC current (below). The band bank acts as node capacitance by lowering the drive, with no switched capacitor. Injection switches are 300 ohm conductances across stage 1 and stage 2, smooth in the gate voltage above the node common mode; every node carries 2 fF of switch junction, the off dummy's on stage 3. Pulse 2 follows pulse 1 by one replica stage, the multiple-input injection of Chien and Lu, "Analysis and Design of Wideband Injection-Locked Ring Oscillators With Multiple-Input Injection", Section II-B. Replica A (from ref_p/ref_n) and replica B (from replica A) are the same node model on the same band and current, so their delay tracks T/6. sleep stops the current and pulls every node low. |
| fine_dac | Current into vring of ibase x (1 + span x code/511) at vbn = 0.6 V, scaled by vbn, off in sleep; ibase = 0.874 mA, span = 0.28. |
| bias | vbn = 0.6 V, 0 V in sleep, settling with a 10 ns time constant. |
| phase_buffer | tanh comparator of inp against inn, two equal poles setting the delay and a tanh slicer giving out directly; out in phase with inp, low in sleep. delay_ps (180) and edge_ps (50, 10-90%) are parameters. |
| divider | XSPICE count: tap select by invert, a 3-bit count with sel1 sel0 = 00, 01, 10 giving /6, /7, /8 (11 as /8), out high for the first floor(N/2) counts, reset in sleep. The output edge is timed in analog from the selected tap (two delay stages of two poles, then a latch passing the counted level while the delayed tap is high), so it does not move with the time step; out and outb come from the latch through complementary tanh slicers. delay_ps (500, tap to out) and edge_ps (40, 10-90%) are parameters. |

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
| replica A and B stage delay at 800 MHz | 182 and 200 ps |
| phase_buffer delay from the node crossing, 10-90% edges into 20 fF | 180 ps rising and falling, 49 ps |
| divider, tap edge to out, 10-90% edges | 501 ps, 41 ps |
