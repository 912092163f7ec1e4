.subckt det_delay vdd vss pulse t0 t1 t2 t3 clk

* replica switch load
* same device as the injection switch; its channel sits near the ring's mid level as there
xmsw dummy_d pulse dummy_s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
xrdt vdd dummy_d vss sky130_fd_pr__res_xhigh_po_0p35 l=35 mult=1 m=1
xrdb dummy_d vss vss sky130_fd_pr__res_xhigh_po_0p35 l=17.5 mult=1 m=1
xrst vdd dummy_s vss sky130_fd_pr__res_xhigh_po_0p35 l=35 mult=1 m=1
xrsb dummy_s vss vss sky130_fd_pr__res_xhigh_po_0p35 l=17.5 mult=1 m=1

* arm latch: set while pulse is high, cleared by the delayed clock
* the keeper is long and weak, so a pulse that ends before armed has flipped still leaves arm_b low
xmn1 arm_b pulse vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
xmp1 arm_b clear_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
xmp2 armed arm_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult=1 m=1
xmn2 armed arm_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1 m=1
xmp3 arm_b armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1 m=1
xmn3 arm_b armed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1 m=1

* fire: nor of pulse and arm_b, rises at the pulse's trailing edge once armed
* pulse gates both the set and this nor, so the leading edge cannot race into a glitch
* the series pmos set the trim slope, about 8 ps for each 2.6 fF unit
xmp5 fire pulse f_int vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.02 as=1.02 pd=7.58 ps=7.58 mult=1 m=1
xmp6 f_int arm_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.02 as=1.02 pd=7.58 ps=7.58 mult=1 m=1
xmn5 fire pulse vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1 m=1
xmn6 fire arm_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1 m=1

* binary trim loads on fire
* switch in the bottom plate, so its gate sees full overdrive at any level of fire
xc0 fire trim0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=1 m=1
xms0 trim0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult=1 m=1
xc1 fire trim1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=2 m=2
xms1 trim1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult=2 m=2
xc2 fire trim2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=4 m=4
xms2 trim2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult=4 m=4
xc3 fire trim3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=8 m=8
xms3 trim3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult=8 m=8

* clock driver
* first inverter skewed toward the rising edge of clk and kept small for the fixed load on fire
xmp7 fire_b fire vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
xmn7 fire_b fire vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 mult=1 m=1

* fixed delay
* the divided edge arrives through a tap buffer and the divider, about 300 ps more than this path's gates,
* so four long inverters centre the trim range on it
xmp12 late1 fire_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult=1 m=1
xmn12 late1 fire_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1 m=1
xmp13 late2 late1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult=1 m=1
xmn13 late2 late1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1 m=1
xmp14 late3 late2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult=1 m=1
xmn14 late3 late2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1 m=1
xmp15 late4 late3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=4.04 ps=4.04 mult=1 m=1
xmn15 late4 late3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult=1 m=1

* strongarm clock input and wire, about 15 fF, with a 40 ps rising edge
xmp8 clk late4 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=1 m=1
xmn8 clk late4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1 m=1

* high time: rc on the clock, then clears the latch
* about 60 kohm and 20 fF, 2 ns high with the gates; minimum inverters, the slow ramp costs microamperes
xmp9 hold clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1 m=1
xmn9 hold clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1 m=1
xrh hold hold_rc vss sky130_fd_pr__res_xhigh_po_0p35 l=10 mult=1 m=1
xch hold_rc vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1 m=1
xmp10 clear hold_rc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1 m=1
xmn10 clear hold_rc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1 m=1
xmp11 clear_b clear vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult=1 m=1
xmn11 clear_b clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1 m=1

* wire
cw1 dummy_d vss 2f
cw2 dummy_s vss 2f
cw3 pulse vss 1f
cw4 arm_b vss 1f
cw5 armed vss 1f
cw6 fire vss 2f
cw7 f_int vss 0.5f
cw8 trim0 vss 0.5f
cw9 trim1 vss 0.5f
cw10 trim2 vss 0.5f
cw11 trim3 vss 0.5f
cw12 fire_b vss 1f
cw17 late1 vss 1f
cw18 late2 vss 1f
cw19 late3 vss 1f
cw20 late4 vss 1f
cw13 hold vss 1f
cw14 hold_rc vss 1f
cw15 clear vss 1f
cw16 clear_b vss 1f

.ends det_delay
