# Settling run on the model's ring

The loop bench's settling run gives loop.lock_cycles. The oscillator and the divider are the model's phase-domain ring
(model/isovane_ring.va, compiled by OpenVAF and loaded as OSDI), so no ring edge is simulated. The reference buffer,
the bias, the replica stages with their follower supply, the two replica receivers, both pulse generators, det_delay,
the aligner and the detector are the corner's transistor netlists, and the logic runs in d_cosim on Icarus Verilog.
The run comes after the transistor run in the same bench and takes its fits from the tuning run and the transistor
run of that corner.

## Fits

| Quantity | From | Use |
|---|---|---|
| ring law | the tuning run's start code, its free-running frequency there and the slope of its two fine points | f_band0 and fine_span, band held |
| pull | the tuning run's phase response, fitted by model/fit.tcl | pull_offset, pull_sin1, pull_steepness, pull_shift |
| divided clock | the transistor run's tracked cycles: the divided edge's lag on each firing reference edge plus the ring's phase there (ph0's phase less the pull's zero) times the ring period | divided_delay; its spread over the cycles is printed as settle_divided_fit_error_ps and must be at most 5 ps |
| divided and tap edges | 10-90% rise of div_out and tap5 in the same run | divided_gain and the tap's steepness |
| tap phase | tap5's rising crossing against the ring's phase, circular mean over the same cycles | the aligner's tap |
| crossing | div_invert in the transistor run's lock | the model's div_invert is the logic's inverse where the transistor run counted tap2 |
| replica rail | the ring rail in the tuning run's snapshot | the replica follower's input, held |

The divided clock carries the tap buffer's and the divider's delays together with the ring time between the firing
edge and the counted crossing. The ring's phase comes from v(phase) of the model as N (fref t - 0.25) + v(phase).

The aligner samples the tap once a reference cycle. The model's tap therefore reaches it only from 0.2 to 2.4 ns
after each firing edge and is held low elsewhere, because an 800 MHz tap with its real 50 ps edge would put time
points on every ring edge. Pulse 1 and the aligner's sample fall 0.7 to 1.3 ns after the firing edge at every corner.
The pulse generators drive a copy of the injection switch's gate with its source and drain at the ring's common mode.

## Sequence

The run starts from the tuning run's snapshot of the blocks it shares with the tuning deck, with the reference high
and the ring at its zero-detuning lock point. The logic leaves reset at 60 ps with presets at the zero-detuning code,
the transistor run's trim and the trim search on. Eight fast clocks take it through its preset and most of its
power-up wait, and ref_clk clocks it from its first rise, which turns injection on. It pulls in, restarts the
divider through the transistor aligner, searches the trim in lock and reaches tracking.

The bench then resets the logic with the fine code 1% high (33 LSB at tt), the searched trim and no search. When the
logic turns injection on again, the reference and the model's reference delay move earlier together, within a high
half of the reference, so that the ring stands a quarter ring period from a lock point. lock_cycles counts reference
cycles from that step to the lock declaration. The run stops 101.5 cycles after the declaration, and the lock is
judged on the waveforms: declared and never lost after the step, held for 100 cycles, the divided edge within 0.05 ring
period of its mean phase over the held cycles, and within a quarter ring period of the detector clock in every held
cycle (the right crossing). A run that does not reach tracking within 60 cycles, injection within 15 cycles of the
second reset, or lock within 300 cycles of the step prints no lock_cycles.

## Cost

