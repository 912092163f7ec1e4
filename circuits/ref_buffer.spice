.subckt ref_buffer vdd vss ref_in sleep ref_clk ref_p ref_n

* input nor of ref_in and sleep
* asleep in_b is held low, so ref_p stays high and ref_n low and nothing past this gate switches
* small input capacitance on the 50 ohm line; the slow edge costs little crossing current at 100 MHz
* series pfets twice the inverter's width for the same rising edge
xmp1 in_b ref_in p1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
xmp1s p1 sleep vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
xmn1 in_b ref_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
xmn1s in_b sleep vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1

* restored edge, common to all three outputs
* fanout of about 4 from the input inverter
xmp2 mid in_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=1 m=1
xmn2 mid in_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1 m=1

* true branch: two inverters
* first one skewed so that both edges meet the complement branch within a few ps
xmp3 p_b mid vdd vdd sky130_fd_pr__pfet_01v8 w=4.3 l=0.15 nf=1 ad=1.25 as=1.25 pd=9.18 ps=9.18 mult=1 m=1
xmn3 p_b mid vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 nf=1 ad=0.46 as=0.46 pd=3.78 ps=3.78 mult=1 m=1
xmp4 ref_p p_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=1 m=1
xmn4 ref_p p_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1 m=1

* complement branch: always-on pass gate in place of the first inverter
* pass gate sized so that its delay matches the true branch's first inverter
xmpt n_b vss mid vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1 m=1
xmnt n_b vdd mid vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 mult=1 m=1
xmp5 ref_n n_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=1 m=1
xmn5 ref_n n_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1 m=1

* skew pull-in between the branches
* weak cross-coupled pair, a fifth of the branch drive, so it aligns the edges without latching
xmp6 n_b p_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult=1 m=1
xmn6 n_b p_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1 m=1
xmp7 p_b n_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult=1 m=1
xmn7 p_b n_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1 m=1

* logic clock branch, from ref_in itself because the logic keeps its clock asleep
xmp8 clk_b ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
xmn8 clk_b ref_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
* 20 fF of logic clock load, driven at the least width that keeps its edge near 50 ps, because asleep this
* branch draws most of the supply current
xmp9 ref_clk clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
xmn9 ref_clk clk_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1

* wire
cw1 in_b vss 1f
cw0 p1 vss 0.5f
cw2 mid vss 3f
cw3 p_b vss 1f
cw4 n_b vss 1f
cw5 clk_b vss 1f
cw6 ref_p vss 2f
cw7 ref_n vss 2f
cw8 ref_clk vss 2f

.ends ref_buffer
