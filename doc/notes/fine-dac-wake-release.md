# Fine DAC wake release kicked the bias

This was met on the copy of the fine DAC that carries the noise filter (the note "Jitter set by the noise of the
ring's supply current"), which is now in the ten-bit DAC. The filter is charged at wake by a copy of the base branch, twice its size, which is switched onto
the filter node for about 90 ns after sleep falls. In its first form the copy's sink (200 units off vbn) was switched
at its drain. At release the drain fell to vss, and the sink's gate overlap pulled vbn down by 20 mV for about 20 ns.
The code cells' mirror and the ring's own vbn devices are not filtered, so the ring's frequency fell 0.2% at 100 ns
after wake and the standby bench at tt gave a wake of 98.3 ns against the specification's 100 ns (schematic blocks).

In the copy the sink is now switched at its gate. During the wake an nfet passes vbn to the gate, and afterwards a weak long nfet
holds the gate at vss, so the sink's channel charge goes to vss and its falling drain no longer reaches vbn. The same
bench at tt gives a wake of 75.8 ns, and vbn also loses the copy's gate load outside the wake.

The switches that let go of the filter node still inject charge into its 5 pF. At tt the ring settled 0.26% faster
than in the first form at the end of the standby run, which is about 0.4 mV on the filter node, and this offset decays
through the filter's 2 us time constant. The standby bench takes the held frequency from the last 30 ns of a 185 ns
run, so it does not see this slow part. A dummy nfet on the filter node, driven after the bypass opens, would cancel
most of it and has not been tried.
