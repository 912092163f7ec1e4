# Skew bench over its CPU budget

The skew bench runs the whole analog top on transistors: a band search and two fine points at the corner (seven short
free-running runs, during which det_delay alone is timed at one trim code each), a prerun to the first pulse that
moves the reference so the ring locks at once, and a locked run of 54 ns with the divider restarted one cycle after
the polarity is taken. One such case cost 802 s of one core at tt (N = 8), against 6 minutes a corner for every case
the bench needs (N = 8, 7 and 6, and -40 and 125 C with the trim frozen at tt). About 60% of the time goes into the
seven tuning runs, each of which simulates every block to time the ring.

The three corners with the stage times of both paths logged took 627 s of one core at tt, 559 s at ss and 1163 s
at ff (N = 8, `signoff sim benches/blocks.toml skew --corner C`), where ff's seven tuning runs took about 2.5 minutes
each.

Open. The cases at N = 7 and 6 and at -40 and 125 C were not run. Cheaper forms to try: the tuning on the oscillator
blocks alone in a process of their own, whose codes the locked run then takes, and one process for all the cases of a
corner, which saves the 12 s model load of each.
