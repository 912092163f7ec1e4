# Settling run kept the transistor oscillator outside signoff

Run outside signoff, the loop bench wrote a netlist of `.include` lines, so the settling run's filter found no
subcircuit to drop, and ngspice ignored the behavioural oscillator and divider as redefinitions with only a warning.
Those runs simulated every block on transistors and took about an hour instead of about 25 minutes. Under signoff the
netlist holds the subcircuits themselves, the filter worked, and the behavioural oscillator then failed its fit: its
nodes have no dc path while the ring's current is zero, so neither the operating point nor a start from zero with the
fit's small deck could be solved.

Fix: outside signoff the bench writes the blocks inline, as signoff does; the fit runs the whole analog top from zero
with `uic` like the loop runs, and measures after 80 ns; and the prerun's free-running frequency at the preset refits
the DAC current when it misses the tuning run's line by more than 0.1% (it missed by 2.2%, because the fit's run holds
its codes from zero while the loop's logic loads them a cycle later).
