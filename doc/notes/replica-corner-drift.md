# Replicas off a ring stage at ss and ff

The replicas must stay within 3 ps of a ring stage's delay at the 600, 700 and 800 MHz codes at every corner. The
errors below are replica delay less ring stage delay, in ps, from the inject bench (schematic) at the codes that it
found, with the ring as it stood when each ran.

Attempt 1, replica A a ring stage at a quarter of the drive and replica B a full stage driven by it (study at tt,
bands 8, 12 and 17): replica A -22 to -33, replica B +277 to +396. Replica A's weak edge is far slower than a ring edge.

Attempt 2, kept: both replicas driven by the reference at 0.21 and 0.103 of a ring stage's drive, a 2 um fixed
capacitor (ring_core, replica section). The drives were set with both replicas firing on the reference's rising edge,
which gave the first table. Both now fire on the falling edge, the one det_delay follows, and the second table is the
circuit as it stands (the inject bench with the argument replicas):

| Corner, rising edge | A at 600 | A at 700 | A at 800 | B at 600 | B at 700 | B at 800 | Worst |
|---|---|---|---|---|---|---|---|
| tt | -2.25 | 0.00 | -0.24 | -1.03 | -1.63 | -5.42 | 5.42 |
| ss | +33.22 | +25.93 | +21.10 | +37.58 | +19.81 | +4.20 | 37.58 |
| ff | -33.66 | -24.57 | -17.27 | -41.46 | -31.59 | -25.11 | 41.46 |

| Corner, falling edge | A at 600 | A at 700 | A at 800 | B at 600 | B at 700 | B at 800 | Worst |
|---|---|---|---|---|---|---|---|
| tt | -19.53 | -22.47 | -26.34 | -29.99 | -37.98 | -45.74 | 45.74 |
| ss | -2.31 | -12.54 | -17.76 | -12.45 | -32.48 | -47.11 | 47.11 |
| ff | -37.80 | -35.40 | -32.83 | -48.63 | -48.17 | -48.53 | 48.63 |

Attempt 3, inverters on vrep between the reference and both replicas, so that the replicas' inputs swing to the rail
as a ring node's do (study at tt, bands 6, 12 and 17 at fine 256): with 3/1.2 um inverters the replicas took about 2.5
ring-stage delays, the inverters being too weak for the replicas' gates; with 12/5 um and replica A at 0.4 and 0.6 of a
ring stage's drive, replica A read +95 to +101 and +59 to +80, and its trend over the bands changed sign between the
two drives. It was not tuned further and ss and ff were not run.

Cause: a replica is a stage driven by a sharp edge and scaled to match a ring stage, which is driven by a slow edge
that swings only to the rail. The reference's full-swing edge overdrives the replica's nmos devices by an amount that
follows vdd, while a ring stage's follow the rail and the threshold, so a drive ratio set at tt is 8 to 15% off at ss
(hot, 1.71 V, slow) and ff (cold, 1.89 V, fast). The same ratio also moves with the fine code at one frequency (replica B
read +1.3 at band 8 and fine 245 in a study at tt, -5.4 at band 7 and fine 211), with the reference buffer's edge rate
and with which of its edges drives them (the tables above; the replica bench, which drives the replicas from ideal 30 ps edges, reads replica A -30 and replica B -34 at tt and
775 MHz), and with any change of the ring's node capacitance. The best figure is attempt 2's 5.42 ps at tt on the rising edge;
on the falling edge, as it stands, the worst error is 45.7 to 48.6 ps, and the drives must be set again on that edge. A replica whose input is a ring-like edge on the rail is the likely fix, which attempt 3 began.
