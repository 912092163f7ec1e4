# Detector trim step over 5 ps

With the 1x1 um MIM unit on the node driven by an inverter the size of the detector's data input (2.5 and 1 um), the
trim moved the detector clock by 6.0 ps a step at tt (186 ps over 31 codes), over the 5 ps step the architecture
allows, and more at the slow corner.

Fix: the trim driver is twice that inverter (5 and 2 um), for about 3.2 ps a step at tt. Its input is the divider
output copy's complement, whose load it now exceeds by about 3 fF, a fixed offset that the trim search absorbs.
