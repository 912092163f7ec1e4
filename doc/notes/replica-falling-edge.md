# Replica drives set again for the falling edge

The replica drives had been set while the replicas fired on the reference's rising edge. Once both moved to the
falling edge, replica A read 20 to 38 ps fast and replica B 12 to 49 ps fast against a ring stage over the corners
(replica-corner-drift.md), because the reference buffer's falling edge at the replicas' inputs is sharper than its
rising one.

Fix: replica A's drive is 0.192 of a ring stage (was 0.2096) and replica B's 0.091 (was 0.1027), set from the first
pair's figures at tt at 600 MHz and the earlier falling-edge table, and centred over N = 6, 7 and 8 at tt. The
injection switch grew to 6 um in the same change (inject-switch-width.md), and the replica stages carry the same
off switch, so the drives were set with it.

Errors are replica delay less ring stage delay in ps, from the inject bench (schematic) at the codes that it found:

| Corner | A at 600 | A at 700 | A at 800 | B at 600 | B at 700 | B at 800 | Worst |
|---|---|---|---|---|---|---|---|
| tt | +3.29 | -3.74 | -10.77 | +14.12 | -1.62 | -15.62 | 15.62 |
| ss | +23.18 | +7.81 | -1.54 | +35.98 | +6.19 | -15.72 | 35.98 |
| ff | -16.19 | -18.10 | -18.85 | -8.59 | -13.99 | -18.91 | 18.91 |

The worst error fell from 45.7 to 48.6 ps to 15.6 ps at tt, 36.0 ps at ss and 18.9 ps at ff, still over the 3 ps
that the architecture allows. What is left does not follow the drive. Replica B moves by 30 ps at tt and 52 ps at
ss from N = 6 to N = 8, and the corners spread the errors again, for the reason given in replica-corner-drift.md.
A replica whose input edge is a ring-like edge on the replica supply remains the likely fix.

Replica B's drive cannot go below 0.084 in this stage, because its cross-coupled nmos (5 um at full drive) would fall
under the kit's least width of 0.42 um and ngspice finds no model bin for it. A study run at 0.078 failed that way.
