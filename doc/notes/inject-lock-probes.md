# Lock probes that continue a held transient

The inject bench no longer bisects. It takes the lock range from the phase response of one free-running
transient and confirms it with locked runs at +1.5% and -1.5% (inject-phase-response.md). This note records the
bisection and the figures that it gave.

The inject bench finds the lock range by bisection on locked transients. A probe after a held one continues the same
transient: the run is stopped 1.5 ring periods after the last reference edge, while the reference is low, and the
reference's next rising edge and its period are set to the new detuning. The ring then meets the new detuning at the
lock point that it holds, and the probe lasts two reference cycles. After a lost probe the next one starts a new
transient, whose first falling edge meets the free-running ring at the phase that the ring had before the pulses at
the last edge of the last held probe in the same search. That phase is read from the ring's last crossing ahead of the
edge. Until a probe of the search has held, a new transient starts a quarter period from the ring's crossing. Every
new transient lasts five reference cycles. Each probe is judged on its last two phase steps
(inject-lock-criterion.md). The bench replays the bisection from the log and fails if a probe is out of order, started
the wrong way, or a new transient met its first edge more than 0.03 of a period away from the phase it was placed at.

The ring-slow side, the narrower at every corner so far, is searched first. Both pulses are probed there first at the
specification's 1.5%, then bisected within 0 to 4%, five probes in all. The ring-fast side is probed once at what the
slow side held and is bisected below it only if that probe is lost, because the figure is the smaller side. Pulse 1
alone is searched the same way, bracketed by the detuning that both pulses lost.

## Entering a probe far from lock

Three designs of the first transient failed at tt (inject bench, schematic, N = 8, ring at 798.7 MHz):

| Entry | Run | Phases at the reference edges | Verdict |
|---|---|---|---|
| Quarter period, three cycles | both pulses, -1.5% | 0.250, 0.397, 0.295, 0.333 | lost, so the search ended at 1.41% |
| Quarter period, five cycles, old rule | both pulses, -1.5% | 0.250, 0.397, 0.295, 0.3335, 0.3328, 0.3339 | lost on scatter |
| Both pulses' lock point, three cycles | pulse 1, -0.61% | 0.377, 0.340, 0.303, 0.281 | lost, so the search ended at 0.08% |

On the ring-slow side the ring rings into lock, overshooting by a third of its distance each cycle, and pulse 1 alone
pulls it in by about 0.6 of its distance a cycle. Three cycles are enough only from near the lock point. The first
case also showed a probe order effect: with the ring-fast side searched first, the slow side's first probe started at
the fast side's lock point, held at -1.5% in three cycles, and the slow side read 1.81% where it now reads 2.28%.

## Entering after a lost probe

The bench as it was placed the first edge of a new transient where the ring's free-running phase equalled the last
phase held, and ran three cycles. That phase is read at the ring's first crossing after the edge, which at ss comes
after the pulses. At ss the searches ended at 1.5% with both pulses, because the probes at -1.81% and -1.66% met
their first edge at 0.834 where 0.885 had held, slipped half a period and were still converging after three cycles
(phases 0.834, 0.097, 0.495, 0.506 at -1.81%). At ff the probes at -1.81% and -1.66% rang into lock from the held
phase (0.206, 0.275, 0.200, 0.230 at -1.81%) and had not settled within 1% after three cycles.

Two changes were made. The first edge is now placed at the phase that the ring had before the pulses at the held
probe's last edge, which the bench reads from the ring's last crossing ahead of that edge. At ss with both pulses at
-1.5% the ring stood at 0.989 before the pulses and 0.888 after, about the drift of 0.12 that a cycle at that
detuning makes. At ff the two readings agree (0.2036 and 0.2034), because the crossing there comes ahead of the
pulses.

The placement alone did not recover the ss figure (inject bench, schematic, ss, three cycles a new transient, run
stopped after the search with both pulses). Entered at 0.989 before the pulses, the probe at -1.81% read 0.893,
0.107, 0.498 and 0.508 after them, and the one at -1.66% read 0.893, 0.095, 0.486 and 0.501. Both overshot past
their lock point into the lock state half a period away, as the old entry had, and were lost on steps of 0.010 and
0.015. Near the edge of the range the ring overshoots its lock point from any nearby entry.

Every new transient now runs five cycles, which costs about 20 s of CPU a transient. With both changes the probe at
-1.66% at ss settled (0.486, 0.501, 0.494, 0.499) and held, and the one at -1.81% alternated between 0.497 and 0.509
from cycle to cycle and was lost, as was -2.125% alternating between 0.505 and 0.525. The ff search with both pulses
held -2.125% and -2.281% in new transients, each after a slip of about half a period, and lost -2.438% in a probe
that continued the held transient at -2.125%. That probe's steps were 0.027 and -0.016: shrinking, but over the 1%
tolerance after its two cycles, so the ff figure can still be a little low.

## Figures

At tt (inject bench, schematic, N = 8, ring at 798.7 MHz), held and lost detuning in %, before and now:

| Side | Before | Now |
|---|---|---|
| Both pulses, ring slow | 2.188, 2.5 | 2.281, 2.438 |
| Both pulses, ring fast | 2.188, 2.5 | 2.281, not searched |
| Pulse 1, ring slow | 1.0, 1.5 | 1.143, 1.219 |
| Pulse 1, ring fast | 2.0, 2.5 | 1.143, not searched |

With a new transient entered before the pulses and run five cycles, the searches gave at ss (inject bench,
schematic, `signoff sim benches/blocks.toml inject --corner ss`, ring at 797.5 MHz) 1.656 held and 1.812 lost with
both pulses and 0.906 and 0.963 with pulse 1 alone, against 1.5, 1.656 and 0.828, 0.880 with three-cycle transients
entered after the pulses, and 1.562, 1.875 and 1.0, 1.5 on the earlier bench. At ff (`--corner ff`, ring at 799.6
MHz) they gave 2.281 and 2.438 with both pulses and 1.143 and 1.219 with pulse 1 alone, against 1.5, 1.656 and
1.190, 1.242, and 2.188, 2.5 and 1.0, 1.5 on the earlier bench. The ring-fast side held at what the slow side held
at both corners, in both modes. Pulse 1 alone at ff lost 1.219% in a five-cycle transient on a slow slip of 0.0035
to 0.0039 of a period a cycle, so the 1.190% held before lies within the new bracket.

At tt the present blocks gave no figure, because the pulses never fired in the lock transients
(inject-tt-start.md). The tt figures above and in the table are from the bench before these changes, on the blocks
before the reference buffer's sleep gate.

The figures judge the rows with the margins below. The lock range is the held figure, and the true edge lies
below the lost one. The gain's bounds are the held figure over the lost one and the lost over the held.

| Corner | Lock range (%) | Margin over 1.5 | Gain | Gain's bounds |
|---|---|---|---|---|
| tt | 2.281, earlier blocks | 0.78 | 1.997, earlier blocks | 1.87 to 2.13 |
| ss | 1.656 | 0.16 | 1.828 | 1.72 to 2.00 |
| ff | 2.281 | 0.78 | 1.997 | 1.87 to 2.13 |

A held probe can include a slip to the other lock state half a period away: at -2.125% the ring slipped from 0.45 to
0.76 of a period and settled there. The lock range then counts that detuning as held, as the earlier bench did,
because a lock exists there.
