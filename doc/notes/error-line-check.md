# ngspice error lines that no bench caught

The scripts that run ngspice fail a run on its exit code and on error lines in its log. The line check used the
pattern `^\s*(Error|ERROR|Fatal)\b`, in which Tcl reads `\b` as a backspace, not as a word boundary, so no line
starting with "Error:" ever matched. Only "Timestep too small", "simulation(s) aborted" and "interrupted due to error"
were caught. A measure that failed, a missing vector or a model that did not load could pass unseen, leaving an old
value in place.

Found by a unit test of the check with a log holding an "Error: no such vector" line, which passed where it had to
fail. Fix: the word boundary is `\y`, and the check has its own tests (a reported error fails, a step failure fails,
the Icarus shim's time reversal reports are counted and pass).
