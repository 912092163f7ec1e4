# Skew bench figures not read by signoff

The skew bench printed its figures as `skew.trim = 31` and `skew.skew_abs_ps = 50.29`. signoff reads a command
bench's output as `name = number` lines and puts the bench's name in front itself, so it found no `skew_abs_ps` and
`drift_ps` and reported both rows as not measured, although the run itself had passed.

Fix: benches/skew.tcl prints bare names (`skew_abs_ps = 50.29`), which the rows read as `skew.skew_abs_ps`.
