.subckt bias vdd vss sleep vbn

* beta multiplier, 30 uA a branch
* unit w=0.5 l=1 at 0.5 uA, the same unit every mirror of vbn uses
xn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=60 m=60
* four times the diode's width; the resistor takes the gate-source difference
xn2 vpg vbn src vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=240 m=240
xr1 src vss vss sky130_fd_pr__res_high_po_1p41 l=7.6 mult=1 m=1
* pmos mirror, long for output resistance
xp1 vbn vpg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
xp2 vpg vpg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4

* start-up
* the long pull-up leaves under 1 uA once vbn is up
xsu1p start vbn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
xsu1n start vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
xsu2 vpg start kick vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
xsu3 kick sleep_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1

* sleep
xslp sleep_n sleep vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
xsln sleep_n sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
xoffp vpg sleep_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
xoffn vbn sleep vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1

* wire
cvbn vbn vss 20f
cvpg vpg vss 3f
csrc src vss 2f
cstart start vss 1f
ckick kick vss 0.5f
csleep_n sleep_n vss 1f
.ends
