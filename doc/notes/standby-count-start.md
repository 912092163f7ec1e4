# Count run started on a second operating point at ff

The standby bench's count run starts awake from an operating point, with the ring kicked and injection on. At ff
(schematic, band 14, fine 432, `signoff sim benches/blocks.toml standby --corner ff`) dynamic gmin stepping failed
and true gmin stepping ended on a solution with vbn at 0.265 V instead of 0.683 V, the replica supply at 0.02 V and
the reference buffer's ref_p and ref_n at 0.90 and 0.88 V. The bias's start-up acts only in a transient, so nothing
moved it. The ring ran at about 263 MHz, the first replica pulse came 27 ns after the start, the aligner gave a
restart at 0.09 ns from the mid-rail latches, and only one divided edge followed the logic's restart, so the bench
failed. The same deck at tt and ss, and the wake run's awake operating point at every corner, found the physical
solution.

Fixed in the bench. Every node that the wake run's awake operating point shares with the count deck, except the
kicked ring nodes, is given to the count run as a .nodeset guess, and the bench fails when vbn 1 ns into the count
run is more than 20 mV from its awake value. With the guesses the ff run found vbn at 0.683 V, the replica supply
at 1.244 V and div_invert at 1.89 V, and counted right (restart at 27.73 ns, worst spacing 7.9901 ring periods,
sample lead 343.5 ps).

Note that the other solution exists. The note on the inject bench's tt start records a phase buffer's start on a
second solution as well, and the pending row on det_delay's sleep start another, so a bench that starts these
blocks from an operating point must check where it landed.

## With the fine DAC's Norton equivalent

When the count run took the fine DAC as its Norton equivalent, the guesses no longer held at ff (band 14, fine 431,
`signoff sim signoff/isovane.toml standby --corner ff`). Dynamic gmin stepping failed again, true gmin stepping ended
on the same solution (vbn 0.270 V, ref_p 0.90 V, the replica supply 0.02 V), and the bench stopped on its check with
vbn at 0.450 V 1 ns into the run. The same deck without KLU landed there too, so the solver is not the cause.

The nodes are now given with .ic in place of .nodeset, so they are held at the awake values while the operating point
is solved and let go at the start of the transient. The ff deck then converged by dynamic gmin stepping to vbn
0.683 V and the replica supply at 1.244 V, and counted right (restart at 32.73 ns, worst spacing 8.0048 ring periods,
sample lead 321.3 ps). inj_en, which the wake run holds at 0, starts at 0 in the count run too and rises through its
500 ohm at the start, 2.7 ns before the first pulse.

