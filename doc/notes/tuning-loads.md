# Tuning run 1% faster than the loop

The loop's tuning run chose fine code 221 for 800 MHz at band 8, but in the whole analog top the ring ran at 801 to
803 MHz with the 1% preset (fine 240), so the preset was only about 0.2% fast. The tuning deck rebuilds the oscillator,
its buffers and the pulse path without the divider and detector latches, and it lacked the 4 fF wire estimates that the
top puts on every ring node.

Fix: the tuning deck takes every wire estimate from the analog top, leaving out only the nets it does not build.
