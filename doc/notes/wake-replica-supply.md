# Replica supply slow after a wake

The replica supply (vrep in the ring core) must be within 5 mV of its level when injection starts, 100 ns after the
wake, or the first pulses are timed by replicas on a low supply. The standby bench found it there only 130 ns after
the wake at ss, 90 ns at tt and 70 ns at ff (schematic blocks, 10-bit fine DAC, `signoff sim` of the standby bench).

Asleep the follower's pass device is off and its bleed has no bias, so over a long sleep vrep leaks down to about
0.16 V at ss and 0.41 V at tt, and after the wake it must climb about 0.9 V into its 20 pF. At ss the follower's
output (fout) falls to about 0.15 V once the ring's rail comes up, near 30 ns, so the pass device is fully on and
its 4 um set the climb at about 17 mV/ns (some 340 uA). The last 50 mV then settle linearly with a time constant of
about 11 ns, set by the follower's bandwidth into the 20 pF.

A copy of the ring core with the follower's tail and pass device scaled, woken by the standby bench's wake deck at
ss (band 2, fine 389, codes held, schematic), gave:

| Follower | vrep within 5 mV of its level (ns after the wake) | vrep's level (V) | vrep against the rail (mV) |
|---|---|---|---|
| as drawn, 20-unit tail, one 4 um pass device | 120 | 1.062 | -17 |
| 40-unit tail | 110 | 1.089 | +9 |
| 40-unit tail, two 4 um pass devices | 90 | 1.116 | +36 |

A larger pass device makes the wake, but it also moves vrep's level by up to 54 mV, because the follower's offset
follows its loop gain, and the replicas' drives were set at the present level. A wake-only boost would keep the level:
a second pass device whose gate follows fout for a few tens of nanoseconds after sleep falls and is held at vdd
otherwise. It has not been tried. Every part of this is in the ring core. The reference buffer, divider, aligner and
detector do not load vrep, and vrep's level after a long sleep is set by leakage, whatever the reference buffer does
asleep.

The standby bench in its one-bench form ends the wake run 110 ns after the wake and prints replica_wake_error_mv,
the replica supply's mean over the last reference period less the same mean at the end of the awake run at the
held codes. On the merged tree (`signoff sim benches/blocks.toml standby --corner C`, schematic) it read -17.8 mV at
tt, -68.3 mV at ss and -9.8 mV at ff, so 105 to 115 ns after the wake the replicas still run on a low supply at every
corner. The awake run lasts 16 ns from its operating point, and its own level may still move by a few millivolts.
