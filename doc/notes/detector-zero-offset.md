# Detector zero 170 ps from the divided edge at zero detuning

The transistor run of the loop bench at tt (trim code 8) shows the divided edge 240 ps ahead of the detector clock
with the fine code 1% high, and 174 ps ahead once the integrator has brought the code to the free-running 800 MHz
point. The trim spans about 7.5 ps a step, so code 8 reaches only 60 ps either way. Widening the injection pulse moved
the detector clock 120 ps later, because det_delay fires on the replica pulse's trailing edge, while the ring's lock
point moved less than that: the ring is not released exactly at the trailing edge.

Effect: a transistor loop with this trim would settle where the skew is zero, about 2.6% of detuning away, which is
outside the lock range, so it could not hold lock. The settling run is not affected in the same way, since its trim is
set from its own prerun.

Open. det_delay's fixed delay must come down by about 170 ps at tt, and the trim must be set by the calibration search
in lock that the architecture describes, not from a free-running prerun. Both are on the pending list.
