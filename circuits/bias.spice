.subckt bias vdd vss sleep vbn

* beta multiplier, 30 uA a branch, rises with temperature
* unit w=0.5 l=1 at 0.5 uA, the same unit every mirror of vbn uses
xn1 vbeta vbeta vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=60 m=60
* four times the diode's width; the resistor takes the gate-source difference
xn2 vpg vbeta src vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=240 m=240
xr1 src vss vss sky130_fd_pr__res_high_po_1p41 l=7.6 mult=1 m=1
* pmos mirror, long for output resistance
xp1 vbeta vpg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
xp2 vpg vpg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4

* gate-source voltage over a resistor, 24 uA, falls with temperature
* xg1 near weak inversion, where its gate-source voltage falls fastest
xg1 gy gx vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=48 m=48
xg2 vpc gy gx vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4
* n diffusion rises 0.14% per C and steepens the fall
xr2 gx vss vss sky130_fd_pr__res_generic_nd w=0.5 l=85 mult=1 m=1
* low threshold devices leave xg2 its headroom at ss, 1.71 V and -40 C
xp3 vpc vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=8 m=8
xp4 gy vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=8 m=8
* 1 pF makes gy the loop's dominant pole; without it the loop relaxes with a
* 30 ns period, because xg1's 1.6 pF puts a second pole on gx near 25 MHz
xcgy gy vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mult=1 m=1

* weighted sum into the output diode, 26 uA at 27 C
* The rising part is a fifth of the sum. The ring's frequency at constant
* current rises about 0.06% per C, so the sum must fall near 0.08% per C.
xsa vbn vpg vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=1 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 mult=2 m=2
xsb vbn vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=7 m=7
xnout vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=56 m=56

* start-up of both loops
* the long pull-ups leave under 1 uA once the loops run
xsu1p start vbeta vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
xsu1n start vbeta vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
xsu2 vpg start kick vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
xsu3 kick sleep_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
xsg1p gstart gy vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
xsg1n gstart gy vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
xsg2 vpc gstart gkick vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
xsg3 gkick sleep_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1

* sleep
xslp sleep_n sleep vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
xsln sleep_n sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
xoffp vpg sleep_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
xoffc vpc sleep_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
xoffb vbeta sleep vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
xoffy gy sleep vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
xoffn vbn sleep vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1

* wire
cvbn vbn vss 20f
cvbeta vbeta vss 5f
cvpg vpg vss 3f
cvpc vpc vss 3f
cgy gy vss 3f
cgx gx vss 2f
csrc src vss 2f
cstart start vss 1f
ckick kick vss 0.5f
cgstart gstart vss 1f
cgkick gkick vss 0.5f
csleep_n sleep_n vss 1f
.ends
