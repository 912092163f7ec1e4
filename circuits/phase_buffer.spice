.subckt phase_buffer vdd vss inp inn sleep out

* input pair
* pmos pair: a 0.55-0.65 V common mode leaves the tail its headroom
* tail is fully on while sleep is low; its length sets the current
xmtail tail sleep vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
* 2 um: under 2 fF a side with the Miller part
xmp1 mirror inp tail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
xmp2 amp inn tail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1

* mirror load, amp rises with inp
* short mirror keeps its pole well above the edge rate
xmn1 mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 mult=1 m=1
xmn2 amp mirror vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 mult=1 m=1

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
xmp3 a1 amp vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 mult=1 m=1
xmn3 a1 amp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
* drives 20 fF; p/n 2.8 matches rise and fall
xmp4 out a1 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 mult=1 m=1
xmn4 out a1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult=1 m=1

* wire
ctail tail vss 1f
cmirror mirror vss 1f
camp amp vss 1f
cfb fb vss 0.5f
csleepb sleepb vss 1f
ca1 a1 vss 1.5f
.ends
