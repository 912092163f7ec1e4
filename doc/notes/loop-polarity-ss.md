# Wrong crossing counted at ss after the injection switch grew

With the 6 um injection switches the loop bench's transistor run at ss (schematic, ten-bit fine DAC, trim held at
16) set div_invert to 0 and counted tap5's rising crossing. The detector clock then sat 586 ps after the divided edge
at the first tracked cycle and 448 ps at the last, every decision had the same sign, and tracking walked the fine
code from 386 to 322. This is the failing case of the first review's DR1: the loop runs towards the edge of its lock
range. At tt the same run set div_invert to 1, counted tap2, and the detector clock sat 4 to 11 ps from the divided
edge, where the code dithered at 446 and the spur was -33.4 dBc.

Read from the saved waveforms of both runs (`signoff sim signoff/isovane.toml loop --corner C`), over the last five
locked cycles:

| Corner | div_invert | tap5's last rise before pulse 1 (ps) | tap5's next rise (ps) | detector clock after the divided edge (ps) |
|---|---|---|---|---|
| tt | 1 | 550 | 722 | -11 |
| ss | 0 | 255 to 289 | 844 | 437 to 464 |

At tt tap5 falls about 86 ps after pulse 1's leading edge, so the aligner's pol sample, taken on trig_a about 50 ps
ahead of the pulse, lies within about 140 ps of a tap5 edge, and the ring's phase is still being pulled in when pol is
sampled. The wider switch moved the point of the ring's cycle at which the pulses lock it, and with it the taps
against the sample. At ss the sample fell on the other side of the edge.

Open. pol must be sampled a quarter ring period from either edge of the tap it reads, at every corner and with the
ring settled. Sampling a tap a third of a period away (tap1 or tap4) or retiming the sample in the aligner are the
candidates; each needs the loop's transistor run at tt, ss and ff again. The skew bench, which sets its own
polarity, put the zero near trim 16 at ss, so the detector path itself is not the cause.
