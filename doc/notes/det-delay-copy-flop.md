# Divider flop copy in det_delay never returned low

The first det_delay with a copy of the divider's counting flop fed its tap buffer copy from the pulse itself, so
the copied divider clock was low only while the pulse was high, about 130 ps at tt. The copy flop is cleared through
its sleep input while the clock is low, and that window overlapped the clear by well under the 100 ps the weak
precharge device needs to lift the flop's output node. The node reached 0.25 V, q stayed high, and the output stage
and the detector clock never switched again after the first edge.

Fix: a gate (a NOR of the pulse and trig delayed by three inverters) rises where the pulse ends and falls with trig
half a reference period later. The tap buffer copy resolves that gate against the ring's mid level, so the copied
divider clock is low for about 5 ns, as long as the copy flop needs to be cleared. The gate adds one NOR delay that
the divided path lacks, which the trim absorbs with the rest of the fixed offset.
