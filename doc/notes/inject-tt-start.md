# Lock searches at tt without injection

The inject bench at tt on the present blocks (schematic, `signoff sim benches/blocks.toml inject --corner tt`, ring
at 798.7 MHz, band 7, fine 428) found no lock range. Every probe with both pulses drifted by exactly eight times its
detuning a reference cycle from a quarter-period entry: at -1.5% the phases were 0.250, 0.370, 0.489, 0.609, 0.728 and
0.848, and at -0.75% they stepped by 0.060. Probes at -0.75%, -0.375%, -0.19% and -0.094% were lost and only 0% held.
The pulses had no effect. The run was stopped in the search with pulse 1 alone, after 9 of its probes.

A short study deck on the bench's circuit at tt (two transients of 4 and 26 ns, both pulses enabled) shows the cause.
Each lock transient of the bench starts with the reference high, so that its first falling edge is the first one the
pulses follow. Started that way, replica A's output swung between 0 and 1.17 V at every reference edge, but the
receiver behind it (the phase buffer on repa_p and repa_n) held trig_a at 1.80 V for the whole run, so pulse 1 and
pulse 2 never rose above 1 mV. Started with the reference low and its first falling edge at 8 ns, the same receiver
switched, trig_a fell at 8.68 ns and pulse 1 rose at 8.76 ns to 1.87 V.

The same bench held lock at ss and ff with the same start, and at tt before the reference buffer gained its sleep
gate (replica B's delay then read 193.07 ps, now 192.94 ps). The receiver or the reference buffer does not start
switching at tt from the state that a high reference sets at the operating point. Neither block belongs to the
bench, and the cause inside them was not traced.

Not fixed. A bench-side workaround is to start every lock transient with the reference low and one rising edge before
the first falling edge, which costs about 5 ns a transient. It was not run. In the product the reference is free to
be high when the ring wakes, so the start-up of the receiver from that state belongs to the wake sequence as well.
