# Model wake fit on a bias that swings after wake

The model bench's wake run releases sleep at 5 ns with the 800 MHz codes held and follows the ring for 140 ns. Run at
tt on the blocks with the temperature-flat bias as it stood before its loop was damped, the ring did not settle: its
cycle frequency swung between about 430 and 1370 MHz with a period near 20 ns for the whole run, the cycle described
in the note "Temperature-flat bias oscillates after a wake". The fit stopped with "the ring's frequency never settles
within 0.3% of its end value", and the whole bench with it, ramps included.

The bench now goes on without a wake curve when the wake fit fails. It prints the fit's message, skips the standby run
and prints no relock_cycles, and still fits the rest and runs the ramps. The model bench has not yet been run on the
damped bias.
