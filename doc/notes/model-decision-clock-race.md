# Detector decision racing the logic's clock

The model bench at ff (`signoff sim benches/blocks.toml model --corner ff`, schematic blocks, the pull fit of the
design note "Phase response fit at the slow corner") declared lock in every ramp and then lost it 46.3, 44.3 and
113.3 us after the start at N = 6, 7 and 8, while the detuning stayed under 0.22%. The logic drops lock after 64 equal
decisions or at either end of the fine code, and the fine code stayed at 531 and 532.

A rerun of the N = 6 ramp for 50 us with the same parameters (build/dev) lost lock at the same 46.32 us. Before the
loss the model's early output switched between the last time point before a reference edge and the time point on the
edge itself, in every cycle. The model lands a time point on each edge and computes early there from the phase at
that instant, and the adc_bridges of ref_clk and early both had 20 ps of delay, so the clock and the new decision
reached the logic in the same instant. Which of the two Icarus took first decided whether the logic registered the
decision at the edge or the one from the time point before it, up to 5 ns earlier. The logic registered the older one
in those cycles and read 64 equal decisions while the phase dithered about the detector's zero.

Fix: ref_clk reaches the logic through its own adc_bridge with 100 ps of delay, so every decision made at an edge
arrives before the clock. This puts the logic's outputs 80 ps later in the cycle, well inside the 2.5 ns before they
change, and the model still compares the phase at the logic's sampling edge. The 50 us rerun then held lock to its
end, with 27327 time points against 33946.

Full ramps at ff with the change, on the sign-off run's fitted parameters (recomputed from its fit files by the
same procedures, build/dev, model):

| N | Lock held | Largest detuning | Time points | CPU (s) |
|---|---|---|---|---|
| 6 | yes | 0.0895% | 970844 | 193 |
| 7 | yes | 0.0908% | 966279 | 221 |
| 8 | yes | 0.0904% | 965459 | 236 |

The standby run on the same fits relocked in 46 and 47 cycles, against 48 and 56.9 before.
