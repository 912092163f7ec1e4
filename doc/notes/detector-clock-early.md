# Detector clock 300 ps ahead of the divided edge

At the typical corner the divided edge reaches the detector about 500 ps after the lock point: the tap buffer adds
187 ps after its node crosses (one stage, 208 ps, before the lock point) and the divider's clock to output is 527 ps.
The first det_delay fired 148 to 272 ps after the replica pulse's trailing edge over its 16 trim codes, so no code
could bring the detector clock onto the divided edge and the loop would have settled at the edge of its lock range.

Fix: four inverters, three of them at 0.3 um length, between the fire node and the clock driver add about 340 ps,
so the trim range (about 490 to 600 ps, 7.5 ps a step at tt) holds the divided edge. Gate delay in this path does
not track the ring's stage delay over temperature; that is listed as open.
