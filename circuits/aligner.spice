.subckt aligner vdd vss trig sample tap div_align rst_n sleep pol restart

* clear while the logic is in reset or the block sleeps, so no restart reaches the divider before the logic's own
xmsleepbp sleep_b sleep vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
xmsleepbn sleep_b sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
xmclearp1 clear rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
xmclearp2 clear sleep_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
xmclearn1 clear rst_n clear_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
xmclearn2 clear_mid sleep_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
xmclearbp clear_b clear vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 m=1
xmclearbn clear_b clear vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 m=1

* pol clock from replica b's trigger, one ring stage after trig at every corner, then two inverters
* a gate-delay timing from trig landed on tap5's next edge at ss, where the locked ring is no slower but
* the gates are; pol = 1 when t5 was high there (it rose just before trig), 0 when it was low
* 0.19 long for about 70 ps a stage
xmdelay1n delay1 sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.19 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
xmdelay1p delay1 sample vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.19 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
xmdelay2n trig_late delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.19 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
xmdelay2p trig_late delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.19 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1

* tap sampled late; div_align on trig itself, so restart moves about 0.2 ns after trig,
* clear of the counted tap's falling edge where the divider takes it
xpol vdd vss tap trig_late clear clear_b pol aligner_flop
xrestart vdd vss div_align trig clear clear_b restart aligner_flop

* wire
cdelay1 delay1 vss 2f
ctrig_late trig_late vss 1f
csleep_b sleep_b vss 1f
cclear clear vss 2f
cclear_mid clear_mid vss 0.5f
cclear_b clear_b vss 2f
.ends

.subckt aligner_flop vdd vss d clk clear clear_b q
* static master-slave, it holds a whole reference period; clear forces both latches to q = 0
* local clock phases
xmckbn ckb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
xmckbp ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
xmckn ck ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
xmckp ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1

* master, open while clk is low
xmmaster_n m ckb d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
xmmaster_p m ck d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
* mb = nand(m, clear_b)
xmmbn mb m mb_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
xmmbn2 mb_mid clear_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
xmmbp mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
xmmbp2 mb clear_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
* long weak keeper, overridden by the pass gate
xmmfn mf mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
xmmfp mf mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
xmmkeep_n m ck mf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
xmmkeep_p m ckb mf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1

* slave, open while clk is high
xmslave_n s ck mb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
xmslave_p s ckb mb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
* q = nor(s, clear)
xmqn q s vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 m=1
xmqn2 q clear vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 m=1
xmqp q s q_mid vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 mult=1 m=1
xmqp2 q_mid clear vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 mult=1 m=1
xmsfn sf q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
xmsfp sf q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
xmskeep_n s ckb sf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
xmskeep_p s ck sf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1

* wire
cckb ckb vss 1f
cck ck vss 1f
cm m vss 1f
cmb mb vss 1f
cmf mf vss 0.5f
cs s vss 1f
csf sf vss 0.5f
cmb_mid mb_mid vss 0.5f
cq_mid q_mid vss 0.5f
.ends
