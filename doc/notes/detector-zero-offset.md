# Detector zero 170 ps from the divided edge at zero detuning

The transistor run of the loop bench at tt (trim code 8) showed the divided edge 240 ps ahead of the detector clock
with the fine code 1% high, and 174 ps ahead once the integrator had brought the code to the free-running 800 MHz
point. The 4-bit trim spanned about 7.5 ps a step, so code 8 reached only 60 ps either way. Widening the injection
pulse moved the detector clock 120 ps later, because det_delay fired on the replica pulse's trailing edge, while the
ring's lock point moved less than that: the ring is not released exactly at the trailing edge.

## Change

det_delay now starts at replica A's input pair and holds copies of the divided edge's path, built from the same
subcircuits at the same loads: the receiver behind replica A, pulse_gen with its injection switch, a tap buffer fired
where the pulse ends, the divider's clock mux, drivers, clock load and counting flop, and its output stage. A 5-bit
trim of binary MIM loads follows. The analog top gained det_trim4 after det_trim3.

| Figure (schematic, tt) | Value | Run |
|---|---|---|
| trim step, codes 0 to 31 | 3.14 ps, largest 4.55 ps at the carry into bit 4 | pulse bench |
| trim step fitted over seven codes | 3.30 ps, 1.5 ps largest residual | skew bench |
| skew at code 16, zero detuning, N = 8 | +531 ps (detector clock late) | skew bench |
| skew after the trim search | +478 ps at code 0 | skew bench |

The skew bench ran the committed ring_core, bias, fine_dac and ref_buffer with the present phase_buffer.

## Status

Open. The copied path is about 500 ps longer than the divided path, far beyond the trim's 100 ps. The edge times of
one locked run at tt put the difference in four places: the ring is released about 145 ps before the pulse's trailing
edge, the gate that fires the tap buffer copy adds about 40 ps, the tap buffer copy is driven by a full-swing edge
against a fixed mid level and takes about 80 ps longer than a tap driven by the ring, and the trim driver and the two
clock drivers add about 150 ps that the divided edge does not see. The next attempt must take those out of the copy
or move the detector clock earlier by a fixed amount that tracks the ring's release, and the skew bench must then show
the skew after the search within 10 ps at tt, ss and ff and N = 6, 7 and 8, and the drift from -40 to 125 C with the
trim frozen within 10 ps more.
