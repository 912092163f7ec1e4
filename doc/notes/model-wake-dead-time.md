# Wake curve with a dead time and an overshoot

The model's first wake curve let the ring's frequency rise from zero as 1 - exp(-t/tau). The fit's transistor wake
at tt (bias, fine DAC and ring with their twelve buffers, sleep released with the 800 MHz codes held, HEAD blocks)
showed another shape: no regular cycle for 22 ns after sleep fell, then the ring starting at 1164 MHz, 46% fast, and
settling to 800 MHz within 0.3% at 75 ns with a time constant of 9.8 ns. The exponential from below could not be
fitted to it.

The model now holds the ring still until wake_delay, where its cycles become regular, and then runs it at
1 + wake_step exp(-(t - wake_delay)/wake_tau) times its frequency. The fit takes wake_delay from the crossings and the
other two from a line through the log of the error between 0.3% and 30%, so a ring that wakes slow gives a negative
wake_step. The first few cycles after wake_delay, above 30%, are represented only by that line.
