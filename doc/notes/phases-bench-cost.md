# Phases bench over its CPU budget

The architecture gives the phases bench 0.5 minutes of one core a sample. One sample of benches/phases.tcl takes about
five minutes at tt, run alone on one thread. Its single ngspice process holds the bias, fine DAC, ring core with its
replicas, reference buffer, both receivers and pulse generators and all fourteen phase buffers, and it runs:

| Part | Simulated time |
|---|---|
| code search, eight free-running runs of 12 ns | 96 ns |
| measured transient: 24 free-running cycles, then locked at 800, 700 and 600 MHz | 213 ns |

The two parts are not timed apart.

The measured transient takes about 11,000 time points at a 20 ps step limit. A first version with a 10 ps limit (8 ps in
the search) and 50 ns of settling took 565 s at tt without mismatch, against 271 s now; its free-running figure was
0.458 ps against 0.456 ps, and its locked 800 MHz figure 1.89 ps against 1.71 ps, where the search also ended on fine
code 241 in place of 242. Lock is reached within 10 ns of the first pulse, and after a code change the spacing
settles to within 0.05 ps of its final value in 30 ns, so the settling times are near their least.

The 700 and 600 MHz figures share the transient, but they still more than double the simulated time (309 ns against
about 137 ns for 800 MHz alone). With 16 samples at three corners the bench needs about 4 hours of one core, against
24 minutes in the budget, so the CI budget of the architecture does not hold with this bench. The samples are the
specification's, so the budget stays open until the bench itself is made cheaper.
