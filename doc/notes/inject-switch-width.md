# Injection switch too weak to advance a late ring

With the 2 um injection switch the inject bench held lock to 1.25% at tt and 0.94% at ss, against the
specification's 1.5%, and the side that failed was the one where the ring runs slow and each reference cycle must
advance it (inject-lock-range.md). A single-event study showed why. At tt, with the ring at its 800 MHz codes and the
pulses off except for one pulse 1 placed at eight points of the ring's half period, the crossing of stage 1 moved by
the amounts below, read 2.5 ns after the pulse against a run with the pulses off (schematic, study run outside the
benches, injection switch width varied in a copy of the ring core):

| Switch | Ring at the same codes (MHz) | Largest advance (ps) | Largest delay (ps) | Slope at the lock point |
|---|---|---|---|---|
| 2 um | 797.9 | 61 | 91 | 0.69 |
| 6 um | 789.0 | 108 | 236 | 1.09 |

The slope is the change of the step with the ring's phase where the step crosses zero, in ring periods a period, and
it must stay between 0 and 2 for the ring to settle. A 2 um switch is weak against the stage's 14 um and 35 um
inverters and its cross-coupled pair. It cannot pull a stage that has not yet crossed towards its crossing, so a
late ring is advanced by a fraction of the stage delay, and it cannot hold an early stage at zero for the whole pulse,
so even the delay is under half the 200 ps pulse. The pulse's width and timing were left alone, because the pulse
already spans the crossing and det_delay copies pulse_gen.

Fix: the injection switches across stages 1 and 2, the off dummy across stage 3 and the off switch in each replica
stage are 6 um wide. The supply power of the inject bench's circuit at the same codes was 8.25 mW with 2 um and
8.23 mW with 6 um in the same study. The ring runs 1.1% slower at the same codes, which the band and fine codes take
up. The replica drives were set again with the wider switch (replica-falling-edge.md).

| Attempt | Change | tt | ss | ff |
|---|---|---|---|---|
| 1 | pulse widened from 82 to 202 ps (pulse-too-narrow.md) | 1.25 | 0.94 | 1.25 |
| 2 | switch 2 to 6 um, replica drives 0.192 and 0.091 | 2.188 | 1.562 | 2.188 |

Figures are the lock range in %, N = 8, both pulses, the smaller side, from the inject bench (schematic). Attempt 2
in full, held and lost detuning of each side in %:

| Corner | Both pulses, ring fast | Both pulses, ring slow | Pulse 1, ring fast | Pulse 1, ring slow | CPU (s) |
|---|---|---|---|---|---|
| tt | 2.188, 2.5 | 2.188, 2.5 | 2.0, 2.5 | 1.0, 1.5 | 1573 |
| ss | 3.438, 3.75 | 1.562, 1.875 | 2.0, 2.5 | 1.0, 1.5 | 1290 |
| ff | 2.812, 3.125 | 2.188, 2.5 | 2.0, 2.5 | 1.0, 1.5 | 1243 with both pulses, 927 with pulse 1 |

"Ring fast" is the side where the reference period is longer than N ring periods. The lock range with both pulses
over that with pulse 1 alone is 2.19 at tt, 1.56 at ss and 2.19 at ff (two runs), against the project's 1.6.

det_delay's copy of the switch load, the pulse bench's switch load and the settling run's behavioural ring follow the
6 um switch. The phases bench was not run with it.
