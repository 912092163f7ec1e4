# Time reversal reports from the Icarus shim

The transistor runs of the loop bench print a few lines of "Error: time reversal (...) in Icarus Shim VPI!" (none to
six in a 150 ns run at tt, at reference edges). ngspice rejected a time step after d_cosim had already let Icarus run
to its end, and Icarus cannot step back. The shim reports the reversal and goes on. On the repeated interval the
bridges hand the logic the levels it already holds, so it sees no second clock edge, and its outputs, which change
only on ref_clk edges, move by no more than the rejected step.

The loop bench's run reader failed on any line starting with "Error", so a run failed or passed depending on where
ngspice happened to reject a step (the count went from 0 to 4 between two runs that differed only in their step
limit). The reader now counts these reports, prints the count with the run's figures (transistor_cosim_reversals),
and still fails on every other error line.
