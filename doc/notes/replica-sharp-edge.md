# Replica A far faster than a ring stage

Replica A was a full ring stage driven straight from the reference buffer. In the replica bench at tt (band 9, fine 272,
801 MHz) it took 52 ps from the reference's crossing to its own, against 208 ps for a ring stage, so it was 156 ps fast.
A ring stage is driven by the slow edge of the stage before it, which swings only to the ring's rail, and most of its
delay is the time that edge takes to overcome the cross-coupled pair. The reference buffer's edge is sharp and swings to
vdd, so the same stage switches about four times faster.

A first repair cut replica A's drive to a quarter and left replica B a full stage driven by replica A. Replica B then
took 490 ps at tt, 277 ps more than a ring stage, because replica A's weak output edge is far slower than a ring edge.

Fix: both replicas are ring stages with their inverters and cross-coupled pair scaled down (ring_core_replica_stage),
both driven by the reference. Replica A at 0.21 of a ring stage's drive takes one ring-stage delay from the reference,
and replica B at 0.103 takes two, so its output follows replica A's by one. Each keeps the band banks, the next stage's
inputs and the buffer inputs of a ring node. A fixed capacitor of 2 um in place of the ring's 4.12 um keeps the delay in
proportion to the band bank's. In a study at tt with the follower settled, at the codes that the inject bench had found
for 600, 700 and 800 MHz (bands 17, 12 and 8, the ring at 584 to 782 MHz in that study), replica A read -2.6, +1.3 and
+2.5 ps against a ring stage and replica B +3.1, +4.0 and +1.3 ps with replica B's drive at 0.102. The scaling is a
calibration against the ring stage as it stands: a change of the ring's node capacitance or stage devices moves it (the
change of the ring's fixed capacitor from 4.8 to 4.12 um and of the bank unit from 2 to 2.2 um moved both replicas by +15 to
+23 ps). The corners are in replica-corner-drift.md.
