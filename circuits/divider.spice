.subckt divider vdd vss tap_a tap_b invert sel0 sel1 restart sleep out outb

* sleep and tap select
xsleep vdd vss sleep sleepb divider_inv1
xinvert vdd vss invert invertb divider_inv1
xsel_a vdd vss invert sleep sel_a divider_nor2
xsel_b vdd vss invertb sleep sel_b divider_nor2

* clock mux, held low asleep
xclock vdd vss tap_a sel_a tap_b sel_b clk divider_clock
xclk_fall vdd vss clk sleep clkb divider_nor2

* ratio enables, 11 counts as 10
xenable3 vdd vss sel1 en3 divider_inv1
xenable4n vdd vss sel0 sel1 en4b divider_nor2
xenable4 vdd vss en4b en4 divider_inv1

* restart taken on the falling edge, half a tap period clear of the aligner's edge
xretime1 vdd vss restart clkb sleepb r1 divider_tspc
xretime2 vdd vss r1 clk sleepb r2 divider_tspc
xretime3 vdd vss r2 clk sleepb r3 divider_tspc
xretime3i vdd vss r3 r3b divider_inv1
xload vdd vss r2 r3b loadb divider_nand2
xloadi vdd vss loadb load divider_inv1

* johnson counter: q3 feedback for /6, q3 or q4 for /7, q4 for /8
* load sets 1110, two steps past out's rise, so out rises N - 1 edges after r2 first goes high
* when out was low at the load it also rises at the load edge, one tap period after e0;
* every state N - 2 steps ahead of out's rise has out high, so a one-edge load cannot avoid it
xfeed vdd vss q3 en3 q4 en4 loadb d1 divider_feedback
xflop1 vdd vss d1 clk sleepb q1 divider_tspc
xgate2 vdd vss q1 load d2b divider_nor2
xgate2i vdd vss d2b d2 divider_inv1
xflop2 vdd vss d2 clk sleepb q2 divider_tspc
xgate3 vdd vss q2 load d3b divider_nor2
xgate3i vdd vss d3b d3 divider_inv1
xflop3 vdd vss d3 clk sleepb q3 divider_tspc
xgate4 vdd vss q3 loadb d4b divider_nand2
xgate4i vdd vss d4b d4 divider_inv1
xflop4 vdd vss d4 clk sleepb q4 divider_tspc

* complementary outputs
xoutput vdd vss q1 out outb divider_output

* wire
csleepb sleepb vss 2f
cinvertb invertb vss 1f
csel_a sel_a vss 1f
csel_b sel_b vss 1f
cclk clk vss 5f
cclkb clkb vss 1f
cen3 en3 vss 2f
cen4b en4b vss 1f
cen4 en4 vss 2f
cr1 r1 vss 1f
cr2 r2 vss 1f
cr3 r3 vss 1f
cr3b r3b vss 1f
cloadb loadb vss 2f
cload load vss 1f
cd1 d1 vss 1f
cq1 q1 vss 2f
cd2b d2b vss 1f
cd2 d2 vss 1f
cq2 q2 vss 1f
cd3b d3b vss 1f
cd3 d3 vss 1f
cq3 q3 vss 2f
cd4b d4b vss 1f
cd4 d4 vss 1f
cq4 q4 vss 1f
.ends

.subckt divider_clock vdd vss tap_a sel_a tap_b sel_b clk
xmux_a vdd vss tap_a sel_a mux_a divider_nand2
xmux_b vdd vss tap_b sel_b mux_b divider_nand2
xmux vdd vss mux_a mux_b clk_sel divider_nand2
xclk_drive1 vdd vss clk_sel clk_n divider_inv2
xclk_drive2 vdd vss clk_n clk divider_inv4

* wire
cmux_a mux_a vss 1f
cmux_b mux_b vss 1f
cclk_sel clk_sel vss 1f
cclk_n clk_n vss 2f
.ends

.subckt divider_output vdd vss q out outb
* split isolates q from the pass gate and keepers
xsplit_drive vdd vss q split divider_inv2
xsplit vdd vss split split_n divider_inv2
* pass gate sized to the inverter's delay, rising out within 1 ps of falling outb
xmpass_n split_p vdd split vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
xmpass_p split_p vss split vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1 m=1
* cross-couple pulls the two crossings together
xmkeep_n1 split_p split_n vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 m=1
xmkeep_p1 split_p split_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 m=1
xmkeep_n2 split_n split_p vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 m=1
xmkeep_p2 split_n split_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 m=1
* drives a comparator input and a logic input
xout vdd vss split_p out divider_inv2
xoutb vdd vss split_n outb divider_inv2

* wire
csplit split vss 1f
csplit_n split_n vss 1f
csplit_p split_p vss 1f
.ends

.subckt divider_tspc vdd vss d clk sleepb q
* clocked p input stage, transparent while clk is low
xmp1 s1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
xmp2 a clk s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
xmn1 a d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
* precharge stage; wide n stack empties b before the output stack can glitch c low
xmp3 b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
xmn2 b a s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
xmn3 s2 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
xmp4 c b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 m=1
xmn4 c b s3 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 m=1
xmn5 s3 clk vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 m=1
* c floats while clk is low; asleep it is held high, so q = 0
xmsleep c sleepb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
xmqn q c vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 m=1
xmqp q c vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 m=1
* wire
ca a vss 1f
cb b vss 1f
cc c vss 1f
.ends

.subckt divider_feedback vdd vss q3 en3 q4 en4 loadb y
* y = not((q3 en3 + q4 en4) loadb), the one gate in the counter loop; three n in series doubled
xmn1 y loadb x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
xmn2 x q3 x3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
xmn3 x3 en3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
xmn4 x q4 x4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
xmn5 x4 en4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
xmp1 y loadb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
* two p in series at 1.5x
xmp2 u q3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 m=1
xmp3 u en3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 m=1
xmp4 y q4 u vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 m=1
xmp5 y en4 u vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 m=1
.ends

.subckt divider_inv1 vdd vss a y
* minimum, local logic
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
.ends

.subckt divider_inv2 vdd vss a y
* fanout of about four from a minimum gate
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1 m=1
.ends

.subckt divider_inv4 vdd vss a y
* drives the clock of six flops
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1 m=1
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 mult=1 m=1
.ends

.subckt divider_nand2 vdd vss a b y
* stacked n doubled for a pull-down like the inverter's
xmna y a x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
xmnb x b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
.ends

.subckt divider_nor2 vdd vss a b y
xmna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
xmnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
* stacked p at 1.5x, off the counter loop
xmpa x a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 m=1
xmpb y b x vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 m=1
.ends
