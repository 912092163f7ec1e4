.subckt phase_buffer vdd vss inp inn sleep out

* input pair
* pmos pair: a 0.55-0.65 V common mode leaves the tail its headroom
* input capacitance at tt, 800 MHz: 3.4 fF on inp and 4.9 fF on inn, where the amp node's swing adds Miller charge
* tail is fully on while sleep is low; its length sets the current
xmtail tail sleep vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
* 4 um, twice the first cut's area for the spacing's mismatch share
xmp1 mirror inp tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
xmp2 amp inn tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1

* mirror load, amp rises with inp
* four times the first cut's area
xmn1 mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.3 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 mult=1 m=1
xmn2 amp mirror vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.3 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 mult=1 m=1

* sleep
* amp parked low keeps out low; parking it high would leak through the pair into the mirror
xmpark amp sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
xmsleepp sleepb sleep vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
xmsleepn sleepb sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1

* transimpedance feedback
* about 25 kohm holds amp near the first inverter's threshold so it swings less
* the switch opens asleep, else a1 high would pull current into the parked amp
xrfb a1 fb vss sky130_fd_pr__res_xhigh_po_0p35 l=3.5 mult=1 m=1
xmfb fb sleepb amp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1

* output inverters
* p/n 2.4 centres the duty cycle
* the amp node is slow at this inverter's threshold, so its mismatch sets most of the edge's timing
* spread; twice the first cut's area
xmp3 a1 amp vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 mult=1 m=1
xmn3 a1 amp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
* drives 20 fF in about 40 ps; p/n 2.8 matches rise and fall
xmp4 out a1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
xmn4 out a1 vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78 mult=1 m=1

* wire
ctail tail vss 1f
cmirror mirror vss 1f
camp amp vss 1f
cfb fb vss 0.5f
csleepb sleepb vss 1f
ca1 a1 vss 2f
.ends
