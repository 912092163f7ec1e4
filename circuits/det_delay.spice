.subckt det_delay vdd vss ref_p ref_n sleep t0 t1 t2 t3 t4 clk

* the det_delay_* subcircuits below are copies of phase_buffer, pulse_gen, the divider's gates, clock path,
* flop and output stage, and the aligner's flop, renamed because a block's schematic must hold every subcircuit
* it uses; tests/det_delay_copies.test fails when one differs from its original

* receiver, as the one behind replica a
* replica a inverts, so pulse 1 follows the reference's falling edge, and so does this copy
xrx vdd vss ref_n ref_p sleep trig det_delay_buffer

* hold gate, trig delayed by two inverters
* they copy the clock inverters of the aligner's restart flop, the only gate load on trig a
xmtrigp trig_load trig vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
xmtrign trig_load trig vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
xmgate2p hold trig_load vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
xmgate2n hold trig_load vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1

* divider supply, off asleep
* the three dividers draw 18 uA; 4 um drops about 5 mV of it
xmdivider vdd_divider sleep vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
xsleep vdd vss sleep sleepb det_delay_inv1

* pulse 1 and its injection switch
* the switch channel sits near the ring's mid level, as across a stage
xpulse vdd vss trig vdd pulse det_delay_pulse
xmsw dummy_d pulse dummy_s vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=1 m=1
xrdt vdd_divider dummy_d vss sky130_fd_pr__res_xhigh_po_0p35 l=35 mult=1 m=1
xrdb dummy_d vss vss sky130_fd_pr__res_xhigh_po_0p35 l=17.5 mult=1 m=1
xrst vdd_divider dummy_s vss sky130_fd_pr__res_xhigh_po_0p35 l=35 mult=1 m=1
xrsb dummy_s vss vss sky130_fd_pr__res_xhigh_po_0p35 l=17.5 mult=1 m=1

* fire_b: nor of pulse and hold, falls about 50 ps after the pulse rises and rises half a reference period later
* the ring is released some 55 ps into the pulse, not at its trailing edge, so the copy starts from the leading
* edge; hold keeps fire_b low after the pulse, as the copy flop's clear needs
xfire vdd vss hold pulse fire_b det_delay_nor2

* tap buffer, its inn falling through the ring's mid level
* with inp held at mid the pair's tail already sits where a ring crossing puts it; a full-swing rise on inp
* would first have to lift the tail, which cost about 80 ps at tt
xtap vdd vss mid fire_b sleep tap det_delay_buffer
xrmt vdd_divider mid vss sky130_fd_pr__res_xhigh_po_0p35 l=35 mult=1 m=1
xrmb mid vss vss sky130_fd_pr__res_xhigh_po_0p35 l=17.5 mult=1 m=1
xcmid mid vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=1 m=1
* pol sampler on the counted tap: the aligner's input pass gate and master latch
xtap_pol vdd vss tap vss vss vdd pol_dummy det_delay_flop

* divider clock path and the counting flop
* the flop's d is high and it is cleared while the tap is low, so q rises once a reference cycle as the
* divider's q1 does at the counted edge; five more flops and the falling-edge gate load the clock
xclock vdd vss tap vdd vss vss div_clk det_delay_clock
xclk_fall vdd vss div_clk sleep div_clkb det_delay_nor2
xclear1 vdd vss tap clear_b det_delay_inv1
xclear2 vdd vss clear_b clear_late det_delay_inv1
xflop vdd vss vdd div_clk clear_late q det_delay_tspc
xload1 vdd vss vss div_clk sleepb load_q1 det_delay_tspc
xload2 vdd vss vss div_clk sleepb load_q2 det_delay_tspc
xload3 vdd vss vss div_clk sleepb load_q3 det_delay_tspc
xload4 vdd vss vss div_clk sleepb load_q4 det_delay_tspc
xload5 vdd vss vss div_clk sleepb load_q5 det_delay_tspc

* q carries the divider output stage and the counter's gate, as q1 does
* out and outb carry the strongarm's data input inverters, as the divider's outputs do
xoutput vdd vss q out outb det_delay_output
xcount_gate vdd vss q vss count_gate det_delay_nor2
xmoutp out_load out vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult=1 m=1
xmoutn out_load out vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
xmoutbp outb_load outb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult=1 m=1
xmoutbn outb_load outb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1

* fixed delay of four gates, which the divided path does not have
* without them the clock ran about 150 ps ahead of the divided edge at code 16 at tt (skew bench), and further ahead
* at ss; being gates, they scale with that offset over corners
xdelay1 vdd vss q delay1 det_delay_inv1
xdelay2 vdd vss delay1 delay2 det_delay_inv2
xdelay3 vdd vss delay2 delay3 det_delay_inv1
xdelay4 vdd vss delay3 late det_delay_inv2

* trim: loads of 1, 2, 4, 7 and 14 units on the node that falls as q rises
* about 2.3 ps a unit at tt; the nmos is wide enough to hold every carry under 5 ps at ss
* the switch in the bottom plate sees full overdrive
* an off bit still loads the node through its bottom plate's junction and wire, a larger share for a small
* bit, so binary weights made each carry step about 1.5 times the mean; 7 and 14 bring the carries down
* to the others, and the search still reaches every code because each bit is at most the sum below it
* the pmos only restores the node while the detector clock is low
xmtrimp trim_node late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
xmtrimn trim_node late vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1 m=1
xc0 trim_node trim0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=1 m=1
xms0 trim0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult=1 m=1
xc1 trim_node trim1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=2 m=2
xms1 trim1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult=2 m=2
xc2 trim_node trim2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=4 m=4
xms2 trim2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult=4 m=4
xc3 trim_node trim3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=7 m=7
xms3 trim3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult=7 m=7
xc4 trim_node trim4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=14 m=14
xms4 trim4 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult=14 m=14

* clock driver into the strongarm's tail and wire, about 15 fF
xmclkp clk trim_node vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=1 m=1
xmclkn clk trim_node vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1 m=1

* wire, copied from the analog top where the path has a counterpart
cw_trig trig vss 12f
cw_trig_load trig_load vss 1f
cw_hold hold vss 2f
cw_fire_b fire_b vss 2f
cw_pulse pulse vss 5f
cw_dummy_d dummy_d vss 4f
cw_dummy_s dummy_s vss 4f
cw_tap tap vss 5f
cw_mid mid vss 1f
cw_clear_b clear_b vss 1f
cw_clear_late clear_late vss 1f
cw_pol_dummy pol_dummy vss 1f
cw_div_clk div_clk vss 5f
cw_div_clkb div_clkb vss 1f
cw_q q vss 2f
cw_out out vss 5f
cw_outb outb vss 5f
cw_trim_node trim_node vss 2f
cw_trim0 trim0 vss 0.5f
cw_trim1 trim1 vss 0.5f
cw_trim2 trim2 vss 0.5f
cw_trim3 trim3 vss 0.5f
cw_trim4 trim4 vss 0.5f
cw_load_q1 load_q1 vss 1f
cw_load_q2 load_q2 vss 1f
cw_load_q3 load_q3 vss 1f
cw_load_q4 load_q4 vss 1f
cw_load_q5 load_q5 vss 1f
cw_vdd_divider vdd_divider vss 2f
cw_sleepb sleepb vss 2f
cw_count_gate count_gate vss 1f
cw_outb_load outb_load vss 1f
cw_out_load out_load vss 1f
cw_delay1 delay1 vss 1f
cw_delay2 delay2 vss 1f
cw_delay3 delay3 vss 1f
cw_late late vss 1f

.ends det_delay

.subckt det_delay_buffer vdd vss inp inn sleep out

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

.subckt det_delay_pulse vdd vss in en out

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
* about 12 fF of switch gate and wire, edges near 25 ps
xmp6 out pulse_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xmn6 out pulse_b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 mult=1 m=1

* wire
cw1 d1 vss 1f
cw2 d2 vss 1f
cw3 late_b vss 1f
cw4 pulse_b vss 1f
cw5 stack vss 0.5f
cw6 stack2 vss 0.5f

.ends det_delay_pulse

.subckt det_delay_clock vdd vss tap_a sel_a tap_b sel_b clk
xmux_a vdd vss tap_a sel_a mux_a det_delay_nand2
xmux_b vdd vss tap_b sel_b mux_b det_delay_nand2
xmux vdd vss mux_a mux_b clk_sel det_delay_nand2
xclk_drive1 vdd vss clk_sel clk_n det_delay_inv2
xclk_drive2 vdd vss clk_n clk det_delay_inv4

* wire
cmux_a mux_a vss 1f
cmux_b mux_b vss 1f
cclk_sel clk_sel vss 1f
cclk_n clk_n vss 2f
.ends

.subckt det_delay_output vdd vss q out outb
* split isolates q from the pass gate and keepers
xsplit_drive vdd vss q split det_delay_inv2
xsplit vdd vss split split_n det_delay_inv2
* pass gate sized to the inverter's delay, rising out within 1 ps of falling outb
xmpass_n split_p vdd split vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
xmpass_p split_p vss split vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1 m=1
* cross-couple pulls the two crossings together
xmkeep_n1 split_p split_n vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 m=1
xmkeep_p1 split_p split_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 m=1
xmkeep_n2 split_n split_p vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 mult=1 m=1
xmkeep_p2 split_n split_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 m=1
* drives a comparator input and a logic input
xout vdd vss split_p out det_delay_inv2
xoutb vdd vss split_n outb det_delay_inv2

* wire
csplit split vss 1f
csplit_n split_n vss 1f
csplit_p split_p vss 1f
.ends

.subckt det_delay_tspc vdd vss d clk sleepb q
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

.subckt det_delay_nand2 vdd vss a b y
* stacked n doubled for a pull-down like the inverter's
xmna y a x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
xmnb x b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
.ends

.subckt det_delay_nor2 vdd vss a b y
xmna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
xmnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
* stacked p at 1.5x, off the counter loop
xmpa x a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 m=1
xmpb y b x vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 m=1
.ends

.subckt det_delay_inv1 vdd vss a y
* minimum, local logic
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
.ends

.subckt det_delay_inv2 vdd vss a y
* fanout of about four from a minimum gate
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1 m=1
.ends

.subckt det_delay_inv4 vdd vss a y
* drives the clock of six flops
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1 m=1
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 mult=1 m=1
.ends

.subckt det_delay_flop vdd vss d clk clear clear_b q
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
