# det_delay power over its budget

The pulse bench gives det_delay 0.563 mW at tt against the architecture's 0.3 mW. Its receiver and tap buffer
copies are phase_buffers, whose tails run whenever the block is awake, and they draw about 0.4 mW of it (the power
saved below, scaled to the time asleep). Both copies
must equal their originals, so their current cannot be cut by sizing. They time one edge a reference cycle, so the
attempts below put them to sleep through their own sleep pin for the rest of the cycle.

## Attempts

Both were run on the netlist of the pulse bench at tt made by `signoff sim benches/blocks.toml pulse --corner tt`,
with ngspice by hand, a 40 ns run and the corner's model includes swapped for ss (125 C, 1.71 V) and ff (-40 C,
1.89 V) with nominal resistors and capacitors. Schematic. The wake error is the detector clock's delay on the second
and third cycles against the same netlist with both copies always awake.

| Form | Corner | Power | Awake before, after the edge | Wake error |
|---|---|---|---|---|
| always awake | tt, ss, ff | 0.572, 0.489, 0.707 mW | | |
| one rc of ref_p (xhigh_po 0.35 by 23 um, 3x3 um MIM) and a long inverter | tt | 0.297 mW | 0.80, 2.30 ns | +0.2 ps |
| same | ss | 0.275 mW | 0.84, 2.64 ns | +1.6 ps |
| same | ff | 0.348 mW | 0.89, 2.01 ns | +0.6 ps |
| four rc stages (10 um each, 2x2 um MIM), awake while ref_p delayed twice and four times is high | ss | 0.306 mW | 1.40, 2.21 ns | +1.4 ps |
| same | ff | 0.440 mW | 2.01, 1.78 ns | +0.6 ps |

The single rc does not settle within half a reference period, so its state depends on how long the reference was
low. After a long low at the start of a run it woke the buffers too late for the first edge at ss, and the skew
bench's tuning runs, which time det_delay alone on that edge, found no detector clock (`signoff sim
benches/blocks.toml skew --corner ss`, with a 20 um resistor). The four-stage form settles every half period, but at tt its transient
failed at the first time point ("timestep too small" on the tap buffer copy's mirror node): the operating point
holds the tap copy asleep with its tail off. Waking only the receiver copy that way ran, at 0.485 mW and +1.9 ps.

Neither form is in det_delay. The budget needs both copies asleep for most of the cycle with a wake that does not
depend on the reference's history and an operating point with the copies awake, for example a timeout that wakes
them when the reference stops. A shared receiver (det_delay taking trig_a from the analog top) would remove one copy
and its mismatch with rxa, but changes the analog top's netlist.
