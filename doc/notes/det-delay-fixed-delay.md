# Detector clock 500 ps behind the divided edge

At tt, N = 8 and zero detuning the skew bench put the detector clock 531 ps after the divided edge at trim code 16
and 478 ps after it at code 0, far beyond the trim's range of about 100 ps. The copied path held about 500 ps that
the divided path lacks. The ring is released some 55 ps after pulse 1's leading edge (145 ps before its trailing
edge), while the copy fired its tap buffer at the trailing edge through a NOR gate of about 40 ps. The tap buffer
copy was driven by a full-swing rise on inp against a fixed mid level, so its pair's tail had to rise to where a
ring crossing holds it before the pair switched, and it took 255 ps, about 80 ps longer than a ring-driven tap. The
trim inverter and the two clock drivers after the output stage copy added about 155 ps.

## Attempt with a shorter fixed path

The attempt below is the det_delay in the tree. The skew bench finds it about 90 ps early at tt, against 531 ps
late before, so it is kept as the nearer of the two while the zero is still outside the trim. det_delay keeps its
copies of the receiver, pulse_gen with its switch load, the tap buffer, the divider's clock path and
counting flop, and the output stage on the flop's q, at the loads they see in the analog top. Three things changed.

| Part | Before | Attempt |
|---|---|---|
| start of the tap copy | NOR of pulse and late trig, rising at the pulse's trailing edge | NOR of pulse and trig delayed by two inverters, falling about 50 ps after the pulse's leading edge and rising half a reference period later |
| tap buffer copy drive | fire rising on inp, inn at the mid level | inp at the mid level, fire_b falling on inn, so the pair's tail already sits at its ring-crossing level |
| detector clock | output stage copy, trim inverter, two clock drivers | trim inverter on q (nmos 3 um, pmos 1 um) and one clock driver; the output stage copy only loads q |

The start from the leading edge and the shorter clock path were fixed offsets by design. The release point within
the pulse is not a gate delay, and the two inverters that drive the detector's strongarm tail cannot be the output
stage that drives its data inputs. The trim inverter's nmos was 3 um so that the step at the carry into bit 4 stays
under 5 ps at ss; its gate stands in for the counter gate that q1 drives in the divider, about 3 fF more.

## Figures

Schematic, at the specification's corners (tt 1.8 V 27 C, ss 1.71 V 125 C, ff 1.89 V -40 C), from the pulse bench
run by `signoff sim` at each corner. The figure is the detector clock's rise after pulse 1's trailing edge on the
second reference cycle at code 0. Codes 16 and 31 add the change that the bench measures at those codes on the
first falling reference edge.

| Corner | Code 0 | Code 16 | Code 31 | Mean step | Largest step (carry into bit 4) |
|---|---|---|---|---|---|
| tt | 473.9 ps | 511.1 ps | 541.1 ps | 2.17 ps | 3.16 ps |
| ss | 644.2 ps | 705.4 ps | 755.1 ps | 3.58 ps | 4.90 ps |
| ff | 365.7 ps | 388.3 ps | 406.3 ps | 1.31 ps | 2.08 ps |

The three corners took 287 s of CPU in one run. At every corner the detector clock moves later at each code the
bench measures (0, 1, 15, 16 and 31).

Before the change the same bench gave 989 ps at code 0 at tt (1282 ps at ss, 752 ps at ff) and 1042 ps at code 16
at tt. Code 16 at tt moved 531 ps earlier, the skew that the skew bench measured there.

The skew bench (`tclsh benches/skew.tcl corner` through `signoff sim`, tt, N = 8, band 7, fine code 220) then put
the detector clock 89.8 ps and 92.9 ps before the divided edge on two locked cycles at code 16, and failed because
the two differ by more than its settling limit. It took 730 s of CPU. With 67 ps of trim at tt the zero lies about
23 ps beyond code 31. The pulse bench moved 531 ps while the skew bench moved about 620 ps. The skew of 531 ps was
measured with the committed ring_core beside the present phase_buffer, and the ring_core, divider and phase_buffer
of the present tree differ from those, so a target taken from it fell about 90 ps short.

## Status

Open. A next attempt can start from the one above with about 90 ps more in the fixed path at tt, and must take its target from a skew run of the present tree. It stays open until the skew
bench shows the skew after the trim search within 10 ps at tt, ss and ff and N = 6, 7 and 8, and the drift from -40
to 125 C with the trim frozen within 10 ps more. The zero at ss and ff was not measured. The trim spans 111 ps at
ss but only 41 ps at ff, so at ff the copy must follow the divided path to within about 20 ps of its tt offset. The
largest step at ss, 4.90 ps, leaves little margin under the 5 ps limit.

Until then the loop bench's transistor run holds the trim at mid scale rather than letting the logic search it: the
search would run to the end of the range, 32 cycles more on transistors, and find no zero.
