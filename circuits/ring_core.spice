.subckt ring_core vdd vss vring vbn sleep b0 b1 b2 b3 b4 inj1 inj2 ref_p ref_n repa_p repa_n repb_p repb_n
+ s1p s1n s2p s2n s3p s3n

* power gate
* wide for a small drop at 2 mA; own well at vring
xhdr vrail sleep vring vring sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=12 m=12
* 2 pF steadies the rail between edges
xcrail vrail vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 mult=1 m=1

* ring
xst1 s3p s3n s1p s1n vrail vss b0 b1 b2 b3 b4 inj1 ring_core_stage
xst2 s1p s1n s2p s2n vrail vss b0 b1 b2 b3 b4 inj2 ring_core_stage
xst3 s2p s2n s3p s3n vrail vss b0 b1 b2 b3 b4 vss ring_core_stage

* fixed node capacitance, trims the band range against the bank's unit
xcf1p s1p vss sky130_fd_pr__cap_mim_m3_1 w=4.12 l=4.12 mult=1 m=1
xcf1n s1n vss sky130_fd_pr__cap_mim_m3_1 w=4.12 l=4.12 mult=1 m=1
xcf2p s2p vss sky130_fd_pr__cap_mim_m3_1 w=4.12 l=4.12 mult=1 m=1
xcf2n s2n vss sky130_fd_pr__cap_mim_m3_1 w=4.12 l=4.12 mult=1 m=1
xcf3p s3p vss sky130_fd_pr__cap_mim_m3_1 w=4.12 l=4.12 mult=1 m=1
xcf3n s3n vss sky130_fd_pr__cap_mim_m3_1 w=4.12 l=4.12 mult=1 m=1

* parking, all nodes low in sleep
xpk1p s1p hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
xpk1n s1n sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
xpk2p s2p sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
xpk2n s2n sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
xpk3p s3p sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
xpk3n s3n sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1

* late release of s1p
* From all nodes low the two halves would rise together; holding s1p a few ns
* after the others starts the ring in its differential mode.
* long weak pull-up into the mim sets the hold time
xhd1p hold_delay sleep vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
xhd1n hold_delay sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
xchd hold_delay vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1 m=1
xhd2p hold hold_delay vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
xhd2n hold hold_delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1

* replica supply, a copy of vrail
* ota: nmos pair and mirror load; the resistor across its outputs lowers the gain
* so that the pass device's gate pole stays above the loop's crossover
xftail ftail vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=20 m=20
xfin1 fout vrail ftail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
xfin2 fdiode vrep ftail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
xfld1 fdiode fdiode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
xfld2 fout fdiode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
xfres fout fdiode vss sky130_fd_pr__res_xhigh_po_0p35 l=20 mult=1 m=1
* pass device, off in sleep through the ota gate pull-up
xfpass vrep fout vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
xfoff fout sleep_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
* 50 uA bleed sets the pass device's gm and lets vrep fall 2.5 mV/ns after power-up
xfbleed vrep vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=100 m=100
* 20 pF: a replica edge draws near 0.3 pC, so vrep droops some 15 mV an edge
xcrep vrep vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 mult=4 m=4
xslp sleep_n sleep vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1
xsln sleep_n sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1

* replica stages
* Both are driven by the reference buffer's sharp full-swing edge, which a ring stage never sees, so
* their drive is cut until replica a takes one ring-stage delay from that edge and replica b two.
* Both outputs rise on the reference's falling edge, which det_delay's receiver also follows, so pulse 2
* follows pulse 1 whatever the reference's duty cycle.
xrepa ref_p ref_n repa_p repa_n vrep vss b0 b1 b2 b3 b4 ring_core_replica_stage drive=0.192
xrepb ref_p ref_n repb_p repb_n vrep vss b0 b1 b2 b3 b4 ring_core_replica_stage drive=0.091

* node loads as on a ring node, but a smaller fixed capacitor
* 2 um keeps the replicas' delay in proportion to the band bank's, as the ring's is
xcfap repa_p vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1 m=1
xcfan repa_n vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1 m=1
xcfbp repb_p vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1 m=1
xcfbn repb_n vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1 m=1
xpkap repa_p vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
xpkan repa_n vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
xpkbp repb_p vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
xpkbn repb_n vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
* each drives a copy of the next stage's inputs
xdap da_p repa_p vrep vrep sky130_fd_pr__pfet_01v8 w=35 l=0.15 nf=1 ad=10.15 as=10.15 pd=70.58 ps=70.58 mult=1 m=1
xdan da_p repa_p vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 mult=1 m=1
xdbp da_n repa_n vrep vrep sky130_fd_pr__pfet_01v8 w=35 l=0.15 nf=1 ad=10.15 as=10.15 pd=70.58 ps=70.58 mult=1 m=1
xdbn da_n repa_n vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 mult=1 m=1
xdlp dl_p repb_p vrep vrep sky130_fd_pr__pfet_01v8 w=35 l=0.15 nf=1 ad=10.15 as=10.15 pd=70.58 ps=70.58 mult=1 m=1
xdln dl_p repb_p vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 mult=1 m=1
xdmp dl_n repb_n vrep vrep sky130_fd_pr__pfet_01v8 w=35 l=0.15 nf=1 ad=10.15 as=10.15 pd=70.58 ps=70.58 mult=1 m=1
xdmn dl_n repb_n vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 mult=1 m=1
* a ring node feeds four buffer inputs and a replica node one: three more input devices hang on each,
* held on as gate capacitors
xbap vdd repa_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=3 m=3
xban vdd repa_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=3 m=3
xbbp vdd repb_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=3 m=3
xbbn vdd repb_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=3 m=3

* wire
cvrail vrail vss 10f
cvrep vrep vss 10f
chold hold vss 2f
chdelay hold_delay vss 1f
cftail ftail vss 1f
cfout fout vss 1f
cfdiode fdiode vss 1f
csleep_n sleep_n vss 1f
cdl_p dl_p vss 2f
cdl_n dl_n vss 2f
cda_p da_p vss 2f
cda_n da_n vss 2f
crepa_p repa_p vss 4f
crepa_n repa_n vss 4f
crepb_p repb_p vss 4f
crepb_n repb_n vss 4f
.ends

.subckt ring_core_replica_stage ip in op on vr vss b0 b1 b2 b3 b4 drive=1

* a ring stage with its inverters and cross-coupled pair scaled by drive
xinpp op ip vr vr sky130_fd_pr__pfet_01v8 w={35*drive} l=0.15 nf=1 ad={10.15*drive} as={10.15*drive} pd={70*drive+0.58} ps={70*drive+0.58} mult=1 m=1
xinpn op ip vss vss sky130_fd_pr__nfet_01v8 w={14*drive} l=0.15 nf=1 ad={4.06*drive} as={4.06*drive} pd={28*drive+0.58} ps={28*drive+0.58} mult=1 m=1
xinnp on in vr vr sky130_fd_pr__pfet_01v8 w={35*drive} l=0.15 nf=1 ad={10.15*drive} as={10.15*drive} pd={70*drive+0.58} ps={70*drive+0.58} mult=1 m=1
xinnn on in vss vss sky130_fd_pr__nfet_01v8 w={14*drive} l=0.15 nf=1 ad={4.06*drive} as={4.06*drive} pd={28*drive+0.58} ps={28*drive+0.58} mult=1 m=1
xxpp op on vr vr sky130_fd_pr__pfet_01v8 w={12.5*drive} l=0.15 nf=1 ad={3.625*drive} as={3.625*drive} pd={25*drive+0.58} ps={25*drive+0.58} mult=1 m=1
xxpn op on vss vss sky130_fd_pr__nfet_01v8 w={5*drive} l=0.15 nf=1 ad={1.45*drive} as={1.45*drive} pd={10*drive+0.58} ps={10*drive+0.58} mult=1 m=1
xxnp on op vr vr sky130_fd_pr__pfet_01v8 w={12.5*drive} l=0.15 nf=1 ad={3.625*drive} as={3.625*drive} pd={25*drive+0.58} ps={25*drive+0.58} mult=1 m=1
xxnn on op vss vss sky130_fd_pr__nfet_01v8 w={5*drive} l=0.15 nf=1 ad={1.45*drive} as={1.45*drive} pd={10*drive+0.58} ps={10*drive+0.58} mult=1 m=1

* off injection switch and band banks as in a ring stage
xinj op vss on vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=1 m=1
xbkp op vss b0 b1 b2 b3 b4 ring_core_bank
xbkn on vss b0 b1 b2 b3 b4 ring_core_bank

* wire
cop op vss 5f
con on vss 5f
.ends

.subckt ring_core_stage ip in op on vr vss b0 b1 b2 b3 b4 inj

* inverters, pmos 2.5x for even edges
* minimum length: wide short devices keep vrail near 1.1 V, and the node charge
* and so the ring current low; their gates are most of the base capacitance
xinpp op ip vr vr sky130_fd_pr__pfet_01v8 w=35 l=0.15 nf=1 ad=10.15 as=10.15 pd=70.58 ps=70.58 mult=1 m=1
xinpn op ip vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 mult=1 m=1
xinnp on in vr vr sky130_fd_pr__pfet_01v8 w=35 l=0.15 nf=1 ad=10.15 as=10.15 pd=70.58 ps=70.58 mult=1 m=1
xinnn on in vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 mult=1 m=1

* cross-coupled pair at 0.35 of the inverters, strong enough to hold p and n apart
xxpp op on vr vr sky130_fd_pr__pfet_01v8 w=12.5 l=0.15 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 mult=1 m=1
xxpn op on vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xxnp on op vr vr sky130_fd_pr__pfet_01v8 w=12.5 l=0.15 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 mult=1 m=1
xxnn on op vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1

* injection switch, or the off dummy
* 6 um holds the stage against its inverters: at 2 um a late ring was advanced by at most 61 ps a pulse
xinj op inj on vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=1 m=1

* band banks
xbkp op vss b0 b1 b2 b3 b4 ring_core_bank
xbkn on vss b0 b1 b2 b3 b4 ring_core_bank

* wire
cop op vss 5f
con on vss 5f
.ends

.subckt ring_core_bank node vss b0 b1 b2 b3 b4
* 2.2 um square unit near 9.7 fF, so the bank spans 375 to 1250 MHz at tt;
* switch 0.5 um a unit keeps its rc near 10 ps
xc0 node m0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 mult=1 m=1
xs0 m0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
xc1 node m1 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 mult=2 m=2
xs1 m1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=2 m=2
xc2 node m2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 mult=4 m=4
xs2 m2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=4 m=4
xc3 node m3 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 mult=8 m=8
xs3 m3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=8 m=8
xc4 node m4 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 mult=16 m=16
xs4 m4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=16 m=16

* wire
cm0 m0 vss 0.5f
cm1 m1 vss 0.5f
cm2 m2 vss 1f
cm3 m3 vss 1.5f
cm4 m4 vss 2f
.ends
