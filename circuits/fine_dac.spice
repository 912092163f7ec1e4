.subckt fine_dac vdd vss vbn sleep f0 f1 f2 f3 f4 f5 f6 f7 f8 vring

* base current, 50 uA into a 1:32 pmos mirror, near 1.45 mA
xbase pbase vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=100 m=100
* 2x minimum length on the output mirrors
xpbd pbase pbase vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
xpbo vring pbase vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=32 m=32

* binary bits, unit w=0.5 l=1 at 0.5 uA off vbn; 1:12 pmos mirror, near 1.3 uA a step
* f0 and f1 stack four and two units in series for a quarter and a half unit
xs0 pfine f0 n00 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
xu00 n00 vbn n01 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
xu01 n01 vbn n02 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
xu02 n02 vbn n03 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
xu03 n03 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
xs1 pfine f1 n10 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
xu10 n10 vbn n11 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
xu11 n11 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
xs2 pfine f2 n20 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
xu20 n20 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
xs3 pfine f3 n30 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=2 m=2
xu30 n30 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=2 m=2
xs4 pfine f4 n40 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=4 m=4
xu40 n40 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=4 m=4
xs5 pfine f5 n50 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=8 m=8
xu50 n50 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=8 m=8
xs6 pfine f6 n60 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=16 m=16
xu60 n60 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=16 m=16
xs7 pfine f7 n70 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=32 m=32
xu70 n70 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=32 m=32
xs8 pfine f8 n80 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=64 m=64
xu80 n80 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=64 m=64
xpfd pfine pfine vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
xpfo vring pfine vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=12 m=12

* sleep, both mirrors off
xslp sleep_n sleep vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
xsln sleep_n sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
xoffb pbase sleep_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
xofff pfine sleep_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1

* wire
cpbase pbase vss 5f
cpfine pfine vss 10f
cvring vring vss 10f
csleep_n sleep_n vss 1f
cn00 n00 vss 0.5f
cn01 n01 vss 0.5f
cn02 n02 vss 0.5f
cn03 n03 vss 0.5f
cn10 n10 vss 0.5f
cn11 n11 vss 0.5f
cn20 n20 vss 0.5f
cn30 n30 vss 0.5f
cn40 n40 vss 0.5f
cn50 n50 vss 0.5f
cn60 n60 vss 0.5f
cn70 n70 vss 1f
cn80 n80 vss 1f
.ends
