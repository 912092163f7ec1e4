# Replica supply above the ring's rail after start-up

At the operating point the ring is not yet oscillating and its rail sits near 1.23 V at tt. Once the ring runs, the
rail falls to 1.154 V within a few nanoseconds, but the follower's pass device can only source current, so vrep falls
through the bleed alone. With the first cut's 20 uA bleed, vrep was 76 mV above the rail 6 to 8 ns after start-up and
replica B read 42 ps fast against a ring stage. With 50 uA it was still 40 mV high after 30 ns.

Fix: the bleed is 50 uA, and the inject bench starts both the rail and vrep at the rail's running level, taken from a 4
ns run at the same codes. vrep then sits 16 to 17 mV above the rail at tt, 4 to 8.5 ns after start-up
(follower_offset_mv in the inject bench: 16 to 17 mV at tt, 11 to 13 mV at ss, 23 to 24 mV at ff), and the
replicas' drive was sized in that window. With a reference edge at 3.5 ns in the run, as the bench now has, it reads
-12 to -1 mV from 5 to 8.5 ns. It is a slow tail, not the steady state: the replica bench, at 30 to 41 ns
after start-up, finds vrep 15 mV below the rail at tt. The inject bench's replica figures therefore carry the tail,
and a run that starts the follower at its steady level is still to be made. In the chip the follower runs
continuously, so only its steady state bears on the replicas, but its slow fall after a wake belongs in the wake time
that the standby bench measures.
