# Phase jump at the fine DAC's major carry

In the transistor run at tt the integrator stepped the fine code down through 256 (from 256 to 254, every bit
changing), and ph0 jumped about 120 ps against the reference within one cycle before it settled back, which showed
as a 145 ps step in the divided edge's spacing. A binary current DAC switches all its weights at a major carry, and
the unequal switching times give the ring a current glitch.

Open. The count check of the transistor run takes the spacing of the divided edges within half a ring period, so the
glitch does not read as a wrong count; the DAC needs its upper bits thermometer-coded or its switches retimed, which is
listed.
