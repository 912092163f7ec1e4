# Two misreadings in the loop bench's transistor run

The divider's delay, which the settling run's behavioural divider takes from the transistor run, read 1187.8 ps at
tt in the first run of the new transistor run, against 525 ps on the divider bench. The bench timed the divided edge
from tap5, but with div_invert set by pol the divider counts tap2, half a ring period away. Fix: the bench reads
div_invert at the end of the run and times the edge from the tap that is counted, with the matching ring node pair.
The sign-off runs then gave 544, 740 and 436 ps at tt, ss and ff.

The sign test first required the divided edge to end the 16 tracked cycles nearer the detector clock than it began.
At ff the loop began 8.4 ps from the detector clock and dithered around it, ending 13.3 ps away after four reversals,
so a loop of the right sign read as wrong. Fix: a loop whose code follows its decisions also passes when it reverses
at least twice and stays within 20 ps, where one of the wrong sign would run away in one direction. Applied to the
saved waveforms of the ff run, the test reads right, and the tt and ss figures are unchanged (schematic blocks,
signoff sim of the loop bench at each corner).
