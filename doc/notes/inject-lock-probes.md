# Lock probes that continue a held transient

The inject bench finds the lock range by bisection on locked transients. A probe after a held one continues the same
transient: the run is stopped 1.5 ring periods after the last reference edge, while the reference is low, and the
reference's next rising edge and its period are set to the new detuning. The ring then meets the new detuning at the
lock point that it holds, and the probe lasts two reference cycles. After a lost probe the next one starts a new
transient, whose first falling edge meets the free-running ring at the last phase locked in the same search, and lasts
three cycles. Until a probe of the search has held, a new transient starts a quarter period from the ring's crossing
and lasts five cycles. Each probe is judged on its last two phase steps (inject-lock-criterion.md). The bench replays
the bisection from the log and fails if a probe is out of order or started the wrong way.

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

At ss the searches ended low for a reason that is not fixed. A new transient after a lost probe places its first edge
where the ring's free-running phase equals the last phase held, but that phase is read after the pulses of each edge,
and at lock the pulses move the ring by the drift of one reference cycle, eight times the detuning. At -1.81% with
both pulses the ring met its first edge at 0.834 where 0.885 had held, slipped half a period and was still converging
after three cycles (phases 0.834, 0.097, 0.495, 0.506), so the probe counts as lost, as did the one at -1.66%. With
pulse 1 alone the probes at -0.93% and -0.88% stepped by 0.0025 and 0.0027 of a period, neither shrinking nor under
the 0.002 floor. At ff (inject bench, schematic) the probes at -1.81% and -1.66% with both pulses rang into lock from the held phase
(phases 0.206, 0.275, 0.200, 0.230 at -1.81%) and had not settled within 1% after three cycles. The ss and ff
figures below are therefore lower bounds, and the earlier bench's five-cycle runs held 2.19% at ff. Two fixes were
not run: to place the first edge at the ring's phase before the pulses at lock, the held phase less one cycle's
drift, and to give every new transient five cycles, about 20 s of CPU a transient.

## Figures

At tt (inject bench, schematic, N = 8, ring at 798.7 MHz), held and lost detuning in %, before and now:

| Side | Before | Now |
|---|---|---|
| Both pulses, ring slow | 2.188, 2.5 | 2.281, 2.438 |
| Both pulses, ring fast | 2.188, 2.5 | 2.281, not searched |
| Pulse 1, ring slow | 1.0, 1.5 | 1.143, 1.219 |
| Pulse 1, ring fast | 2.0, 2.5 | 1.143, not searched |

At ss (inject bench, schematic) the searches gave 1.5 held and 1.656 lost with both pulses, 0.828 and 0.880 with pulse 1 alone, against 1.562,
1.875 and 1.0, 1.5 before. At ff they gave 1.5 and 1.656 with both pulses and 1.190 and 1.242 with pulse 1 alone, against 2.188, 2.5 and 1.0,
1.5 before.

The figures judge the rows with the margins below. The lock range is the held figure, and the true edge lies
below the lost one. The gain's bounds are the held figure over the lost one and the lost over the held.

| Corner | Lock range (%) | Margin over 1.5 | Gain | Gain's bounds |
|---|---|---|---|---|
| tt | 2.281 | 0.78 | 1.997 | 1.87 to 2.13 |
| ss | 1.500 | 0, held at the limit | 1.811 | 1.70 to 2.00 |
| ff | 1.500 | 0, held at the limit | 1.260 | 1.21 to 1.39 |

A held probe can include a slip to the other lock state half a period away: at -2.125% the ring slipped from 0.45 to
0.76 of a period and settled there. The lock range then counts that detuning as held, as the earlier bench did,
because a lock exists there.
