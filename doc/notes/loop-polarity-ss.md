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

## Attempt with the sample timed from replica B

In a copy of the tree, the aligner's pol flop was clocked from replica B's trigger (trig_b, one replica stage after
trig_a, so about a sixth of the locked ring's period at every corner) through two of its 0.19 um inverters in place of
four from trig_a. The restart flop stays on trig_a. The aligner gains a port for the sample clock:

```
.subckt aligner vdd vss trig sample tap div_align rst_n sleep pol restart
* pol clock: replica B's trigger, one ring stage after trig, then two inverters
xmdelay1n delay1 sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.19 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
xmdelay1p delay1 sample vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.19 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
xmdelay4n trig_late delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.19 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
xmdelay4p trig_late delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.19 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
```

and the top places it as `xalign vdd vss trig_a trig_b tap5 div_align rst_n sleep pol restart aligner`. The loop
bench's transistor run in that copy (`signoff sim signoff/isovane.toml loop --corner C`, schematic, trim held at 16):

| Corner | div_invert | Detector clock after the divided edge, first and last tracked cycle (ps) | Fine code over the 16 cycles | Spur (dBc) | Power (mW) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 1 | 8.1, 15.1 | 446 | -32.9 | 9.27 | 1535 |
| ss | 1 | 11.8, 17.9 | 394 | -32.2 | 7.59 | 1249 |
| ff | 0 | 10.5, 11.8 | 504 to 500 | -39.4 | 11.51 | 1821 |

Every corner now counts the crossing the detector clock is set for, and the reference spur meets -32 dBc at all three,
with little margin at ss and tt. The change is not in circuits/ yet: it came after this release's verification run,
and the divider bench, which places the aligner, must take the new port with it. The spur margin should grow once
the trim search runs in lock (trim_search), since the detector clock still sits 8 to 18 ps from the divided edge at
trim 16.

## In the tree

With the sample clock from replica B in circuits/, the loop bench's transistor run at ss with the trim held at 16
(`signoff sim signoff/isovane.toml loop --corner ss`, schematic) set div_invert to 1 and repeated the copy's figures:
the detector clock 11.8 ps from the divided edge over the first four tracked cycles and 17.9 ps over the last four
(mean skew +18.4 ps, the divided edge after the clock), the fine code at 394 at both ends of the window after 11
steps, each the way its decision asked, -32.16 dBc of spur, 7.586 mW, the divider delay 740.3 ps. ngspice took 1083 s
(18758 time points) and the bench 1169 s (1164 s of user CPU). The trim search that the transistor run now makes is in
the note "Trim search in lock on transistors".
