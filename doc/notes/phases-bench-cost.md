# Phases bench over its CPU budget

The architecture gives the phases bench 0.5 minutes of one core a sample. The circuit holds the bias, fine DAC, ring
core with its replicas, reference buffer, both receivers and pulse generators and all fourteen phase buffers, about 600
BSIM4 devices. At the 20 ps step limit ngspice takes 1.2 to 1.4 s of CPU for each nanosecond of simulated time on this
machine with the other cores busy. The figure's own windows (24 free-running cycles at 800 MHz and three reference
cycles locked at each of 800, 700 and 600 MHz) are 120 ns, so the budget cannot be met by cutting settling alone.

## Present form

| Part | Runs | Simulated time |
|---|---|---|
| code search, once a corner, mismatch switched off | 8 free-running runs of 12 ns | 96 ns |
| fine steps of the sample: two at 800 MHz, one at 700 and one at 600 MHz from the 800 MHz shift | 4 runs of 8 ns | 32 ns |
| N = 8: 24 free-running cycles from 3 ns, pulses enabled at 35 ns (first pulse at 42 ns), locked window from 57 ns | 1 | 89 ns |
| N = 7 and N = 6: pulses from the first reference edge, locked window from 40 ns | 2 | 72 ns each |

The search's codes are kept beside the samples' run folders under a key of the netlist, the models without their seed
and the search deck. The search with the mismatch switch at zero gave the same codes in a sample run as in a run
without mismatch (band 8, 11 and 16, fine 570, 461 and 466 at tt). A sample at those codes ran 3.85% fast (830.8 MHz
in the second tt sample), so each sample still finds its own fine shift. The shift found at 800 MHz left 700 and 600
MHz within 0.13% before their own step.

## Settling

A run without mismatch at tt with long windows (phases bench, `signoff sim benches/blocks.toml phases --corner tt
--samples 0`, schematic) gave the least settling. The free-running figure was the same from 2 ns as from 6 ns (0.22
ps). With the pulses enabled on a free-running ring the locked figure was 4.16 ps in the window that starts 3 ns
after the first pulse and 4.20 to 4.21 ps in every later one. A cold ring at 700 MHz with the pulses on from the first
reference edge ran 0.23% slow in windows starting up to 16 ns and locked in those from 20 ns (4.62 ps), settling to
4.52 to 4.54 ps from 28 ns.

The tt samples ran with the locked windows from 47 ns at N = 8 and from 30 ns at N = 7 and 6, and every window read
within 0.011% of N fref. The first ss sample with those windows read 0.063% at N = 8, over the bench's 0.05% limit,
so the ring was still pulling in 5 ns after the first pulse. Both waits were lengthened by 10 ns, which brings N = 8
back to the 15 ns after the first pulse that the bench used before.

## Step limit

The same run with a 40 ps limit took 4791 time points for the N = 8 transient against 6527 at 20 ps, because trap's
error control already holds the step near 25 ps. The figures lost their accuracy: the free-running figure read 0.85
ps against 0.22 ps, and the locked one wandered from 3.90 to 4.62 ps between windows where the 20 ps run stayed within
0.05 ps. The limit stays at 20 ps.

## CPU

| Bench form | Corner | CPU a sample | Search once a corner |
|---|---|---|---|
| one transient with the codes switched inside it, search in every sample | tt, sample 2 | 446 s | (in the sample) |
| present form, locked windows from 47 and 30 ns | tt, samples 1 to 5 | 325 to 387 s | 143 to 150 s |
| present form, locked windows from 57 and 40 ns | ss, samples 1 and 2 | 225 to 274 s | 141 s |
| present form, locked windows from 57 and 40 ns | ff, samples 1 and 2 | 400 to 562 s | 189 s |

The CPU of one deck varies by up to half with the load from other runs on the machine.

The present form still takes ten times the budget or more, and 16 samples at three corners take about 4 to 5 hours
of one core. The remaining cost is the transistor count and the windows, not the settling. Ways not tried: a locked window of
two reference cycles, which would change the figure's definition, and a reduced copy of the fine DAC, which would put
a second, unverified DAC in the bench.
