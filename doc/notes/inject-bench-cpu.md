# Inject bench over its CPU budget

The architecture gives the inject bench 5 minutes of one core a corner. One ngspice process runs it all: six short
free-running runs for the codes, two runs for each of the three ratios' replicas, and fourteen lock runs of five
reference cycles (about 55 ns each) for the four bisections. The circuit holds about 480 BSIM4 devices in 2346
equations, and ngspice takes 20 to 35 ms of CPU a time point on this machine with every core busy, at 50 to 65 points a
ring period that trap's error control sets, whatever the step limit. A lock run then costs about 2 minutes, and the
whole bench about 33 minutes at tt, over both the 5-minute budget and the 30-minute limit of a single run.

Not fixed. The bench runs with the argument dual (pulse 1 alone left out, eight lock runs, about 21 minutes) where
time is short. Ways to bring it back that were not tried: fewer lock runs by bracketing each edge from the phase
response measured in the first runs, four reference cycles a run, and a looser trap tolerance in the lock runs alone.
