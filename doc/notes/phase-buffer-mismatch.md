# Phase buffer mismatch set by the first inverter

The architecture's locked spacing budget allows 2.4 ps at 3 sigma for ring and buffer mismatch, and assumed that
twice the first cut's input area would reach it. Doubling the input pair did not reduce the buffer's timing spread.

The buffer alone was driven by a recorded tt ring node pair (a free-running ring at band 8 and fine 242, swinging 0 to
1.17 V, 10.6 mV/ps differential at the crossing) into 20 fF, with the kit's mismatch models and fixed seeds. The
figure is the rising-edge delay from the input crossing, its mean and its sigma over the seeds.

| Buffer | Seeds | Delay (ps) | Sigma (ps) |
|---|---|---|---|
| first cut: pair 2/0.15, mirror 0.8/0.15, first inverter 2.4/1, output 7/2.5 | 24 | 170 | 5.5 |
| pair 4/0.15 | 24 | 169 | 6.7 |
| pair 4/0.15, mirror 1.6/0.3 | 24 | 182 | 4.0 |
| pair 4/0.3, mirror 1.6/0.3 | 24 | 215 | 4.9 |
| pair 8/0.15, mirror 1.6/0.3 | 20 | 192 | 5.3 |
| pair 4/0.15, mirror 3.2/0.3 | 20 | 196 | 3.3 |
| pair 4/0.15, mirror 1.6/0.3, first inverter 4.8/2, output 10/3.6 | 24 | 183 | 3.3 |
| the same with the tail at l=0.2 | 24 | 150 | 2.0 |

Sizes are width/length in um, and the sigma of a sigma from 20 to 24 seeds is about 15%. Timing each node of the
buffer with the pair at 4/0.15 and the mirror at 1.6/0.3 (16 seeds) showed the cause: the amp node crosses 0.7 V with
a sigma of 1.5 ps, but the first inverter's output follows 85 ps later with 4.3 ps. The transimpedance feedback holds
the amp node near that inverter's threshold, so the node approaches it slowly and the inverter's own threshold
mismatch is read over a shallow slope.

Fix, in part: the first inverter has twice the first cut's area and the output stage is widened for 40 ps edges, for
3.3 ps sigma. A shorter tail (l=0.2) speeds the amp node and gives 2.0 ps, but it raises the input capacitance by
0.4 fF on inp and 0.3 fF on inn and the power by about 70 uW, so it is not taken while the ring's tuning rests on the
present input load. Neither figure reaches the budget's share, and the phases bench's samples carry the result.

## Share of the buffers in the phases bench

The phases bench reads the spacing of the ring nodes that drive the buffers (the rising zero crossings of each
buffer's differential input) beside the spacing of the phases, and gives the difference as the buffers' part. Over 5
of 16 samples at tt (phases bench, `signoff sim benches/blocks.toml phases --corner tt --samples 8`, stopped after 5
samples for CPU, schematic, 6 um injection switches and ten-bit fine DAC), the worst of each sample ranged:

| Ring | Phases (ps) | Ring nodes (ps) | Buffers' part (ps) |
|---|---|---|---|
| free-running, 800 MHz | 7.8 to 11.8 | 1.0 to 3.0 | 6.2 to 9.7 |
| locked, 800 MHz | 6.5 to 11.8 | 6.9 to 10.2 | 7.0 to 12.4 |
| locked, 700 MHz | 9.1 to 13.1 | 8.0 to 12.8 | 7.1 to 13.4 |
| locked, 600 MHz | 9.2 to 19.6 | 7.6 to 15.2 | 6.3 to 14.8 |

Two samples at ss and two at ff (`--corner ss,ff --samples 2`, locked windows 10 ns later) gave free-running 10.1 and
10.8 ps at ss (buffers 10.9 and 9.7) and 7.0 and 6.3 ps at ff (buffers 7.0 and 4.9), and locked at 800, 700 and 600
MHz up to 13.4, 23.9 and 27.9 ps at ss and 6.9, 7.7 and 12.3 ps at ff.

Free-running, the buffers' mismatch is the whole of the error, and it alone exceeds 6 ps in every sample. Locked, the
ring's part is mostly the injection's systematic error (7.2 to 10.4 ps without mismatch, described in the note on the
locked spacing without mismatch), and the buffers' part adds their mismatch to the share by which they offset it. A
buffer change can bring the free-running figure within the limit, but not the locked one while the ring's locked error
stays as it is.

The present bench runs the ring from the fine DAC's Norton equivalent on a 10 ps step and judges both lock states
(the note on the bench's CPU budget). Over its samples the free-running ring nodes gave 0.96 to 2.33 ps at tt (16 samples), 0.90 to
2.20 ps at ss and 1.65 to 2.62 ps at ff (8 each), while the phases gave 2.75 to 14.58, 3.60 to 17.50 and 3.10 to
12.16 ps. The buffers' mismatch is still nearly the whole free-running figure.

## Variants on the buffer bench

Copies of the buffer were run on the buffer bench at tt with 16 mismatch samples (`signoff sim benches/blocks.toml
buffer --corner tt --samples 16`, schematic). Its sine drive crosses at 6.0 mV/ps differential, slower than the ring's
10.6 mV/ps, so its sigma is larger than in the ring.

| Buffer | Delay (ps) | Sigma (ps) | Power (uW) | Input capacitance (fF) |
|---|---|---|---|---|
| present: tail 4/0.5, pair 4/0.15, mirror 1.6/0.3, first inverter 4.8/2, feedback 25 kohm | 194 to 211 | 4.22 | 326 | 4.9 |
| tail 4/0.2 | 168 to 182 | 3.23 | 392 | 5.2 |
| tail 8/0.5 | 170 to 184 | 3.29 | 385 | 5.2 |
| no feedback resistor | 232 to 247 | 3.98 | 285 | 5.0 |
| tail 4/0.2, feedback 50 kohm | 179 to 193 | 3.12 | 372 | 5.3 |
| tail 4/0.2, feedback 12.5 kohm | 156 to 171 | 3.69 | 424 | 5.1 |
| tail 4/0.2, mirror 3.2/0.6 | 196 to 208 | 2.96 | 410 | 5.2 |

The best, a shorter tail with a mirror of four times the area, takes 30% off the sigma for 84 uW more a buffer. Scaled
by that, the buffers' part of the free-running figure at tt would be about 4.3 to 6.8 ps, still not inside 6 ps with
margin for the ring's 1 to 3 ps, and it moves the buffer further from its power share. It was not run in the phases
bench and is not in the circuit. The spread that remains is about three times what the budget's mismatch share
allows, so the structure rather than its sizes has to change: the first inverter's threshold must be read on a node
that slews at the full tail current, or the spacing must be trimmed.
