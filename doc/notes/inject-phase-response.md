# Lock range from the phase response

The inject bench takes the lock range and the injection gain from the phase response of the ring at 800 MHz,
measured in one free-running transient. Each reference falling edge of that transient fires the pulses once,
and the ring's step is read after it has settled. The lock range follows from the stable part of the response
at N = 8, and short locked runs at the specification's +1.5% and -1.5% confirm it.

## Circuit

The bench simulates the ring core with its replicas and follower supply, the bias, the reference buffer on a
50 ohm source, both replica receivers, the three pulse generators of the analog top (the third one as det_delay's
pulse copy) and the twelve ring buffers with their loads, on the analog top's wire estimates. The fine DAC is
replaced by a bench current source in parallel with the DAC's own output resistance, which halves the cost of a
time point. A first ngspice run of the bias and the DAC at mid code into a rail held at 1.15 V and at 1.10 and
1.20 V gives that current and resistance at the corner (1.809 mA and 2.85 kohm at tt). The DAC's output
capacitance, about a tenth of the rail capacitor, is left out.

The band is chosen as before, from a line of 1/f through bands 0 and 12 at the mid-code current. The current
for each target then comes from two frequency runs and a power law through them. Every transient starts from
the bench's initial conditions with the reference low and a guess on each phase buffer's feedback node
(inject-tt-start.md). The bench fails if any starting point has a node more than 0.3 V outside the supply.

## Phase response

The replica run at N = 8 continues into the response. The ring's period is read over five free-running cycles,
then injection is enabled and the samples follow, with pulse 1 alone and both pulses taking turns.

| Quantity | Value |
|---|---|
| Samples a mode | 16 coarse, at (k + 0.5)/32 of a period, alternating between the two halves of the period; then 6 refining samples at 1/64, 1/128 and 1/256 of a period either side of the end of the mode's narrower side |
| Edge placement | the crossing of stage 1 ahead of the edge is placed at the chosen phase, from the last crossing before the run was stopped |
| Spacing | at least 4.5 ring periods from edge to edge, and the reference high for 3 ns before each falling edge |
| Step | from the crossing ahead of the edge to the crossing ahead of the next edge, less whole periods, positive when the ring is delayed |
| Settling | the period between the last two crossings ahead of the next edge differs from the free period by at most 0.09 ps at tt, 0.35 ps at ss and 0.08 ps at ff |

The pulse shorts a stage, so the response repeats every half period and the samples of both halves are
folded onto one.

## Lock range

With the ring's phase x at an edge and its response P(x) in periods, a ring detuned by d takes the phase
x + P(x) - N d to the next edge. A lock point needs P(x) = N d, and it holds only where the slope of P lies
between -2 and 0, because a phase error e becomes (1 + P') e one reference cycle later. The bench joins each
sample to the next one at least 0.01 of a period further along by a chord. The steps of the chords whose slope
lies in that interval are merged into ranges, and the range that holds zero gives the largest advance and the
largest delay. A slow ring needs the advance, so the slow side is the largest advance over N, the fast side the
largest delay over N, and lock_range_pct is the smaller of the two. dual_gain is that figure over the same
figure with pulse 1 alone.

The rule follows from the response with both pulses. From its largest delay it falls with a slope of about
-0.7 to -1.4, but in the last 0.02 of a period before its largest advance it falls at -2 to -3.8, so the largest
advance is no stable lock point. The plain extremes of the final runs' samples give 2.571% at tt, 2.092% at ss and
3.128% at ff, against the stable figures below.

Study runs (schematic, the bench's deck with longer locked runs at plus and minus the detuning, each entered at
the response's lock point nearest the detuning) test the rule. The tt run is from a first version of the bench,
which placed its refining samples at the extremes and gave 2.891% from them. The ss runs are from the final
bench, whose stable figure at ss is 1.784%.

| Corner, detuning | Side | Phases of the crossings ahead of the edges (periods) | Lock test |
|---|---|---|---|
| tt, 2.8% | fast | settled at 0.9734 from 0.9856 | held |
| tt, 2.8% | slow | 0.3969, 0.3933, 0.3974, 0.3816, 0.4203, 0.8337, 0.9421, 0.4268 | slipped |
| ss, 1.75% | fast | 0.7351, 0.7310, 0.7268, 0.7254, 0.7248, 0.7245 | held |
| ss, 1.75% | slow | 0.0091, 0.0072, 0.0064, 0.0061, 0.0059, 0.0059 | held |
| ss, 2.0% | fast | 0.2040, 0.2133, 0.2078, 0.2063, 0.2056, 0.2054 | held |
| ss, 2.0% | slow | 0.0082, 0.0270, 0.0001, 0.0300, 0.9942, 0.0319 | lost, alternating with a growing swing |

The chord gap of 0.01 of a period keeps the scatter of neighbouring samples, about 2 ps, from setting a
chord's slope, and makes the figure a little conservative. A ring a little beyond the limit of stability can
still stay locked with its phase alternating from cycle to cycle, which the bench does not count.

## Locked runs

Each locked run has both pulses and enters at the phase of the sample in the stable range whose step lies
nearest N times the detuning. It runs four reference edges at 8 (1 + d) free periods, with the reference high
for 3 ns before each falling edge, and holds by the lock test of inject-lock-criterion.md on the phases of the
crossings ahead of its edges. lock_range_pct and dual_gain are printed only when both runs hold.

## Results

Schematic, `signoff sim benches/blocks.toml inject --corner C`, ring at 800 MHz and N = 8:

| Corner | Both pulses, slow and fast side (%) | Pulse 1 alone, slow and fast side (%) | lock_range_pct | dual_gain | Locked runs, last step at +1.5% and -1.5% (periods) |
|---|---|---|---|---|---|
| tt | 2.318, 3.167 | 1.070, 2.338 | 2.318 | 2.165 | 0.00028, -0.00019 |
| ss | 1.784, 3.531 | 0.907, 2.294 | 1.784 | 1.967 | -0.00187, -0.00026 |
| ff | 2.569, 3.128 | 1.248, 2.312 | 2.569 | 2.058 | -0.00026, 0.00029 |

Every locked run held. The slow side is the narrower one with both pulses at every corner, and so is it with
pulse 1 alone. The same runs give the replicas against a ring stage at N = 6, 7 and 8 (worst 15.35 ps at tt,
36.07 ps at ss and 18.88 ps at ff), with the ring within 0.03 MHz of each target.

The bisection of locked transients that the bench ran before gave 2.281% held and 2.438% lost at tt on earlier
blocks, 1.656% held and 1.812% lost at ss and 2.281% held and 2.438% lost at ff with both pulses, and 0.906 and
0.963% at ss and 1.143 and 1.219% at ff with pulse 1 alone (inject-lock-probes.md). The stable figures agree with
it at tt and ss. At ff its lost probe at 2.438% was still shrinking when it was judged, and the stable figure
lies above it. At ss its probe at -1.812% alternated between two phases from cycle to cycle, as a lock point
just beyond the stable range does.
