.subckt pulse_gen vdd vss in en out

* inverting delay line, sets the pulse width
* about 200 ps at tt: the pulse holds stage 1 longer than the 150 ps of phase error that 1.5% detuning
* gathers over eight ring cycles; the long devices slow the edges that end the pulse
xmp1 d1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 mult=1 m=1
xmn1 d1 in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
xmp2 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
xmn2 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
xmp3 late_b d2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
xmn3 late_b d2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1

* and gate: nand of in, enable and the delayed complement
* in arrives last on the leading edge, so its nmos sits at the output
* the pmos on in only holds pulse_b high while in is low; the wide one on late_b ends the pulse
xmp4 pulse_b in vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 mult=1 m=1
xmp5 pulse_b late_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xmn4 pulse_b in stack2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1 m=1
xmn5 stack late_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1 m=1
xmn7 stack2 en stack vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1 m=1
xmp7 pulse_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 mult=1 m=1

* switch gate driver
* about 16 fF of 6 um switch gate and wire
xmp6 out pulse_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xmn6 out pulse_b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 mult=1 m=1

* wire
cw1 d1 vss 1f
cw2 d2 vss 1f
cw3 late_b vss 1f
cw4 pulse_b vss 1f
cw5 stack vss 0.5f
cw6 stack2 vss 0.5f

.ends pulse_gen
