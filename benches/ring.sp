ring core bench, fastest band at the least full-scale current
.include ../circuits/ring_core.spice

* least full-scale current of bias and fine DAC over tt, ss and ff: 1.79 mA at ss, from an operating point
* of the two blocks at code 1023 into 1.15 V (2.17 mA at tt, 2.55 mA at ff)
.param iring=1.79m

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0
vawake sleep 0 0
vband vband 0 0
vinj inj 0 0

* virtual supply from the bench, as the DAC would feed it
iring vdd vring {iring}

* replica follower bias, a diode as in the bias block at 30 uA
ibias vdd vbn 30u
xdiode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=60 m=60

* replicas held still, reference low
vref_p ref_p 0 0
vref_n ref_n 0 {vdd}

xring vdd vss vring vbn sleep vband vband vband vband vband inj inj ref_p ref_n repa_p repa_n repb_p repb_n
+ s1p s1n s2p s2n s3p s3n ring_core

* kick: stage 1 split, stage 3 at mid rail
.ic v(s1p)=0 v(s1n)=1.1 v(s2p)=1.1 v(s2n)=0 v(s3p)=0.55 v(s3n)=0.55

.control
set num_threads=1
option noinit
save v(s1p) v(s1n) v(vring)
tran 2p 30n
meas tran t_a when v(s1p)=v(s1n) rise=10
meas tran t_b when v(s1p)=v(s1n) rise=20
let fmax = 10/(t_b-t_a)/1e6
echo "fmax_mhz = $&fmax"
meas tran vring_v avg v(vring) from=20n to=30n
echo "vring_v = $&vring_v"
.endc
.end
