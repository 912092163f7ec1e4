# Detector clock 500 ps behind the divided edge

At tt, N = 8 and zero detuning the skew bench put the detector clock 531 ps after the divided edge at trim code 16
and 478 ps after it at code 0, far beyond the trim's range of about 100 ps. The copied path held about 500 ps that
the divided path lacks. The ring is released some 55 ps after pulse 1's leading edge (145 ps before its trailing
edge), while the copy fired its tap buffer at the trailing edge through a NOR gate of about 40 ps. The tap buffer
copy was driven by a full-swing rise on inp against a fixed mid level, so its pair's tail had to rise to where a
ring crossing holds it before the pair switched, and it took 255 ps, about 80 ps longer than a ring-driven tap. The
trim inverter and the two clock drivers after the output stage copy added about 155 ps.

## Attempt with a shorter fixed path

The attempt below was the second det_delay. The skew bench found it about 90 ps early at tt, against 531 ps
late before. det_delay keeps its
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

## Third attempt, plain gates of fixed delay

The skew bench on the tree with the 10-bit fine DAC put the detector clock 79.1 and 81.3 ps before the divided edge
at code 16 at tt (N = 8, band 7, fine code 409), and its search ran to code 31, still 50.3 ps early. det_delay alone,
timed by its own edges, showed where the copy is short. From q the trim inverter and the clock driver reach the
detector clock in 135 ps at code 16, while the output stage copy takes 191 ps from q to out, most of it in the
cross-coupled pair flipping. The rest lies ahead of q and was not split further.

A detector clock taken from the output stage copy's out, with the trim inverter and clock driver behind it, follows
the divided edge itself but adds those 135 ps to it, and ran about 95 ps late alone at tt. The delay is therefore
made of plain inverters (the divider's inv1 and inv2 cells) between q and the trim inverter. q now carries what q1
carries in the divider (the output stage and a copy of the counter's nor gate), and out and outb carry copies of
the strongarm's data input inverters.

Two inverters added 80.4 ps at code 16 at tt alone. During the same runs the ring's injection switches were widened
from 2 to 6 um, which moved the divided edge about 72 ps later at tt, so a second pair was added and det_delay's
copy of the switch follows to 6 um. The runs below are on the tree of their start time.

| Corner | det_delay | Ring switch | Skew at code 16, two locked cycles | Search | Skew after it | Trim span | CPU |
|---|---|---|---|---|---|---|---|
| tt | no added delay | 2 um | -79.1, -81.3 ps | 31 | -50.3 ps | 63.5 ps | 739 s |
| ff | two inverters | 2 um | +8.3, +5.2 ps | 11 | -0.6 ps | 34.7 ps | 1597 s |
| ss | two inverters | 6 um | -98.0, -104.1 ps | 31 | -54.4 ps | 102.2 ps | 659 s |
| tt | two inverters | 6 um | -69.0, -72.7 ps | 31 | -43.7 ps | 59.2 ps | 751 s |
| tt | four inverters, 6 um copy | 6 um | +6.2, +2.4 ps | 14 | -1.5 ps | 59.9 ps | 752 s |

Every figure is from the schematic, N = 8, on the skew bench at the corner's own temperature. The bench failed its own
settling check in the four runs after the first, because the two locked cycles differ by 3.1 to 6.1 ps against its
3 ps, so it printed no figure and these runs count as failed. The search columns are the bench's own search procedure applied to the second cycle
in the log. det_delay alone moved 74.9 ps later from two to four inverters and 3.4 ps from the wider switch copy at
tt. The offsets at ss and tt in the two-inverter runs (-101 and -71 ps) differ by about the ratio of gate delays
between the corners, so the four-inverter det_delay is expected near code 16 at ss as well; ss and ff were not run
with it.

## Stage times over corners

With det_delay's hold gate moved onto the copy of the restart flop's clock inverters (trig_a lost the aligner's
delay line when the pol sample moved to replica B's trigger), the skew bench was run at the three corners with every
stage of both paths timed from ref_p's falling edge on the second compared cycle. Schematic, N = 8, trim at code 16,
`signoff sim benches/blocks.toml skew --corner C --out build/skew_C`. The ss run held an early form of the buffer
duty cycle described in the power note, which moves det_delay alone about 1.6 ps later at ss, and its tuning runs
timed no trim table, so that run printed no figure. The tt run failed the settling check and the ff run a log
measure since removed, so neither printed one either. CPU: 627 s at tt, 559 s at ss, 1163 s at ff.

| Stage (ps from ref_p falling) | tt | ss | ff |
|---|---|---|---|
| replica A crossing | 201.8 | 214.1 | 191.7 |
| trig_a | 406.3 | 476.8 | 345.8 |
| pulse 1 rise, fall | 476.2, 677.1 | 571.2, 828.9 | 397.9, 551.6 |
| counted s3 crossing | 373.1 | 526.1 | 247.4 |
| tap5 | 547.9 | 754.6 | 378.0 |
| divider clock, q1 | 760.4, 882.4 | 1031.2, 1190.8 | 546.1, 640.6 |
| div_out | 1089.6 | 1474.5 | 799.2 |
| copy trig, pulse | 179.4, 250.2 | 232.8, 327.4 | 135.6, 188.2 |
| copy fire_b at mid | 300.9 | 403.4 | 225.1 |
| copy tap, clock, q | 456.8, 669.8, 803.0 | 616.1, 893.5, 1069.8 | 341.5, 510.1, 613.6 |
| after the four inverters | 974.8 | 1309.6 | 743.7 |
| detector clock | 1081.6 | 1462.2 | 819.8 |
| skew, first and second cycle | -4.2, -8.0 | -6.3, -12.4 | +23.5, +20.6 |

The counted crossing comes 304.0, 302.8 and 304.2 ps before pulse 1's trailing edge at tt, ss and ff, so the lock
point follows the trailing edge to within 1.5 ps, as the architecture states, and lies about 96 ps before it. The
divided path is therefore gate delay (receiver, pulse 1's delay and width, tap buffer, divider) plus a ring-time term
of replica A less 304 ps, which is -102.2, -88.7 and -112.5 ps. Replica A is 6 ps faster than a ring stage (208.3 ps)
at tt, 16 ps faster at ff and 6 ps slower at ss.

det_delay's copy is gates only, so it must hold about 100 ps less gate delay than the divided path to cancel that
term. It is shorter by 110.2, 101.0 and 91.9 ps. The delay in the copy that tracks badly is its stand-in for the
stretch from the reference edge to the ring's release: the NOR from pulse 1's leading edge and the four inverters,
222.5, 315.8 and 167.0 ps (1.42 and 0.75 of tt), for a real stretch of replica A plus the pulse width less 304 ps,
98.7, 168.9 and 41.4 ps (1.71 and 0.42 of tt). Between tt and ff the skew moves +28.6 ps: replica A's drift gives
10.1, the copy's gate deficit shrinking with the gates 9.7, the receiver copy (driven by the full-swing reference
instead of replica levels) 6.7 and the tap copy (fire_b against mid instead of a ring crossing) 4.6. Between tt and
ss the same terms nearly cancel (-4.4 ps), because replica A and the gates move the other way.

The stages of the copy scale between 0.71 (the trim) and 0.79 (the clock path) from tt to ff. Matching ff without
moving tt would take removing about 335 ps of delay that scales like the clock path and adding 343 ps that scales
like the trim, so no choice of gates from these cells centres all three corners. A copy that tracks needs a delay
referred to the ring: a replica stage on the replica supply in place of the stretch above, with the receiver copy
on its levels, which needs the replica supply as a port of det_delay in the analog top.

## Status

Open. Zero, from the skew at code 16 and the binary trim tables of these runs: about code 20 at tt and ss, and
beyond code 0 at ff (+20.6 ps at code 16, 1.1 ps a code). With the trim of 1, 2, 4, 7 and 14 units the skew bench
at tt gave -9.5 and -13.3 ps at code 16 (560 s of CPU, settling check failed), and its search procedure applied to
the second cycle ends at code 22 with -1.4 ps (1.99 ps a unit, fit residual 1.7 ps). Attempts: the first det_delay (531 ps late), the shorter path
(81 to 90 ps early), plain gates (four inverters, above). The cases at N = 6 and 7 and at -40 and 125 C with the
trim frozen were not run, and the two locked cycles differ by 2.9 to 6.1 ps against the bench's 3 ps. Until the
copy tracks, the loop bench's transistor run holds the trim at mid scale.
