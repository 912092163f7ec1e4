# Wrong crossing counted at ss after the injection switch grew

With the 6 um injection switches the loop bench's transistor run at ss (schematic, ten-bit fine DAC, trim held at
16) set div_invert to 0 and counted tap5's rising crossing. The detector clock then sat 586 ps after the divided edge
at the first tracked cycle and 448 ps at the last, every decision had the same sign, and tracking walked the fine
code from 386 to 322. This is the failing case of the first review's DR1: the loop runs towards the edge of its lock
range. At tt the same run set div_invert to 1, counted tap2, and the detector clock sat 4 to 11 ps from the divided
edge, where the code dithered at 446 and the spur was -33.4 dBc.

Read from the saved waveforms of the three runs (`signoff sim signoff/isovane.toml loop --corner C`), at the pulses
around the cycle in which the logic reads pol (the edges are the same within 25 ps over the first ten locked cycles):

| Corner | div_invert set | tap5 at pulse 1's leading edge | tap5's next edge after it (ps) | the edge after that (ps) | detector clock after the divided edge (ps) |
|---|---|---|---|---|---|
| tt | 1 | high | fall at +80 | rise at about +700 | -11 |
| ss | 0 | high | fall at +76 | rise at about +640 | 437 to 464 |
| ff | 0 | low | rise at +35 | fall at about +660 | 11.6 (bench figure) |

tt and ff counted right and ss did not. In all three, tap5 changes state within 80 ps after pulse 1, and the pol flop
must sample it inside the following window, which lies about 80 to 650 ps after the pulse. The aligner times its
sample by four inverters of 0.19 um length and the flop's clock inverters, about 330 ps after trig at tt (the
aligner's own comment), which is about 280 ps after pulse 1's leading edge. The locked ring's period is 1.25 ns at
every corner, while that gate delay grows by about 1.5 to 2 times from ff to ss, so at ss the sample lands near or past
tap5's next rise and reads it high. The sample time at ss was not saved in the run, so the landing point is inferred
from the div_invert that the logic set.

Open. The pol sample must keep about a quarter ring period from either edge of the tap it reads at every corner, so
its timing should come from the ring rather than from gate delay, for example a flop clocked by the first edge of
another tap after trig, or a shorter fixed delay with the tap chosen so that the window's centre sits at the sample's
tt time. Either needs the loop's transistor run at tt, ss and ff again. The skew bench, which sets its own polarity,
put the zero near trim 16 at ss, so the detector path itself is not the cause.
