# Inject bench over its CPU budget

The architecture gives the inject bench 5 minutes of one core a corner. One ngspice process runs it all: the tuning
line, the codes and replicas at 600, 700 and 800 MHz, and the lock searches with both pulses and with pulse 1 alone.
The circuit holds about 480 BSIM4 devices in 3404 equations, and ngspice takes 13 to 20 ms of CPU a time point on this
machine, more with every core busy, at about 60 points a ring period. A nanosecond of simulated time costs 1 to 1.9 s.

The bench as it was took 1573 s at tt, 1290 s at ss and 1243 s (both pulses) plus 927 s (pulse 1 alone) at ff. Each
of its 27 runs began with a reset, which reloads the circuit for 6 to 7 s, and each of its 14 lock runs started a new
transient whose first reference edge came after the ring's third nanosecond and five of its periods, then ran five
reference cycles, about 60 ns.

## What was changed

| Change | Effect |
|---|---|
| Codes, enables and the reference are sources set with alter, so only the three replica runs reload the circuit | 24 fewer reloads of 6 to 7 s |
| Frequency runs stop once the slowest ring expected there has made its periods; the 800 MHz code run is not repeated | about 15 ns less |
| A probe after a held one continues the same transient for two reference cycles (inject-lock-probes.md) | 2 cycles a probe in place of 5 and a start |
| A new transient sends its first reference edge one ring period after the third nanosecond, not five | about 5 ns a transient |
| A new transient after a lost probe runs five reference cycles, not three (inject-lock-probes.md) | about 20 s more a transient |
| The wider side is probed once at what the narrower side held, and searched only if that probe is lost | 3 to 4 probes fewer a mode |

The bench now takes 935 s of CPU at tt, 735 s at ss and 1116 s at ff (inject bench, schematic, `signoff sim
benches/blocks.toml inject --corner C`), against 1573, 1290 and 2170 s (1243 and 927 s in two runs at ff). At tt the
tuning line, the codes and the replicas take about 163 s, and the 12 lock probes in 7 transients the rest. The narrower
side is resolved to 0.16% of detuning with both pulses (was 0.31%) and to 0.08% with pulse 1 alone (was 0.5%).

With every new transient after a lost probe run for five cycles and entered at the phase before the pulses
(inject-lock-probes.md), the bench took 776 s at ss (12 probes in 10 transients) and 1054 s at ff (12 probes in 7
transients), user and system time of the whole `signoff sim` run with other simulations on the machine. The ff run is
cheaper than before because fewer of its probes were lost. At tt the run was stopped without figures
(inject-tt-start.md).

## What was not changed

The time step stays at 20 ps with trap's default tolerances. A study deck at tt (schematic, ring at band 8 and fine
512, two lock runs of four cycles at +2% and -2% with both pulses) ran 2.1 times faster with a 40 ps limit and reltol
0.003, but its ring ran 0.2% slower and its lock phases moved by up to 0.011 of a ring period, which turned the settled
run at -2% from held to lost. With a 50 ps limit the phases moved by 0.02. Device bypass saved 20% of the load time and
moved the ring by 0.05%, and was left out because its effect on the lock phases was not measured. KLU gave no gain.

## Still over

The bench is three times its budget at tt. The lock searches set the floor with this deck: a probe needs at least two
reference cycles (20 ns, 25 to 40 s of CPU) for the lock test to see a step shrink, a transient entered far from the
lock point needs five, a lost probe needs a new transient, and each mode needs four to five probes on its narrower side
for a resolution that judges 1.5% and 1.6 with margin. The tuning line, codes and replicas cost another 108 ns of
simulated time. Reaching 300 s would need a cheaper time point: a coarser step that is shown to keep the lock phases
within a few thousandths of a period, or fewer devices than the six phase buffers, six tap buffers (156 transistors on
the ring's nodes) and the fine DAC (210 devices), all of which must stay as the ring's load and supply.

## Phase-response form

The bisection was replaced by the phase response of one free-running transient (inject-phase-response.md), on a
circuit whose fine DAC is a bench current source at the DAC's own output current and resistance. The bench takes
11 transients, one of which holds the replica run at N = 8, 44 response samples and both locked runs, about
450 ns of simulated time in all (by its schedule), with a single reload of the circuit. Its CPU a corner is in the table below
(user and system time of the whole `signoff sim benches/blocks.toml inject --corner C` run, with seven or eight
other simulations on the machine).

| Corner | CPU (s) |
|---|---|
| tt | 254 |
| ss | 192 |
| ff | 324 |
