replica stages against the free-running ring
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/bias.spice
.include ../circuits/fine_dac.spice
.include ../circuits/ring_core.spice
.include ../circuits/phase_buffer.spice

.param vdd=1.8 band=9 fine=502

* supplies
vring_supply vddr 0 {vdd}
vbuffer_supply vddb 0 {vdd}
vss vss 0 0
vsleep sleep 0 0
vinj inj 0 0

* codes as dc levels
vb0 b0 0 {vdd*(band-2*floor(band/2))}
vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 b3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vb4 b4 0 {vdd*(floor(band/16)-2*floor(band/32))}
vf0 f0 0 {vdd*(fine-2*floor(fine/2))}
vf1 f1 0 {vdd*(floor(fine/2)-2*floor(fine/4))}
vf2 f2 0 {vdd*(floor(fine/4)-2*floor(fine/8))}
vf3 f3 0 {vdd*(floor(fine/8)-2*floor(fine/16))}
vf4 f4 0 {vdd*(floor(fine/16)-2*floor(fine/32))}
vf5 f5 0 {vdd*(floor(fine/32)-2*floor(fine/64))}
vf6 f6 0 {vdd*(floor(fine/64)-2*floor(fine/128))}
vf7 f7 0 {vdd*(floor(fine/128)-2*floor(fine/256))}
vf8 f8 0 {vdd*(floor(fine/256)-2*floor(fine/512))}
vf9 f9 0 {vdd*(floor(fine/512)-2*floor(fine/1024))}

* 100 MHz complementary reference, 50 ohm and 30 ps edges
vref_p ref_p_source 0 pulse(0 {vdd} 3n 30p 30p 4.97n 10n)
vref_n ref_n_source 0 pulse({vdd} 0 3n 30p 30p 4.97n 10n)
rref_p ref_p_source ref_p 50
rref_n ref_n_source ref_n 50

* oscillator
xbias vddr vss sleep vbn bias
xdac vddr vss vbn sleep f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 vring fine_dac
xring vddr vss vring vbn sleep b0 b1 b2 b3 b4 inj inj ref_p ref_n repa_p repa_n repb_p repb_n
+ s1p s1n s2p s2n s3p s3n ring_core

* replica receivers
xrxa vddb vss repa_p repa_n sleep trig_a phase_buffer
xrxb vddb vss repb_p repb_n sleep trig_b phase_buffer
ctrig_a trig_a vss 20f
ctrig_b trig_b vss 20f

* phases and taps
xph0 vddb vss s1p s1n sleep ph0 phase_buffer
xph1 vddb vss s2n s2p sleep ph1 phase_buffer
xph2 vddb vss s3p s3n sleep ph2 phase_buffer
xph3 vddb vss s1n s1p sleep ph3 phase_buffer
xph4 vddb vss s2p s2n sleep ph4 phase_buffer
xph5 vddb vss s3n s3p sleep ph5 phase_buffer
xtap0 vddb vss s1p s1n sleep tap0 phase_buffer
xtap1 vddb vss s2n s2p sleep tap1 phase_buffer
xtap2 vddb vss s3p s3n sleep tap2 phase_buffer
xtap3 vddb vss s1n s1p sleep tap3 phase_buffer
xtap4 vddb vss s2p s2n sleep tap4 phase_buffer
xtap5 vddb vss s3n s3p sleep tap5 phase_buffer
cph0 ph0 vss 20f
cph1 ph1 vss 20f
cph2 ph2 vss 20f
cph3 ph3 vss 20f
cph4 ph4 vss 20f
cph5 ph5 vss 20f
ctap0 tap0 vss 5f
ctap1 tap1 vss 5f
ctap2 tap2 vss 5f
ctap3 tap3 vss 5f
ctap4 tap4 vss 5f
ctap5 tap5 vss 5f

.ic v(s1p)=0 v(s1n)=1.1 v(s2p)=1.1 v(s2n)=0 v(s3p)=0.55 v(s3n)=0.55

.control
set num_threads=1
tran 10p 41n

* ring stage delay from 6 cycles
meas tran t_a when v(s1p)=v(s1n) rise=1 td=30n
meas tran t_b when v(s1p)=v(s1n) rise=7 td=30n
let stage_ps = (t_b-t_a)/6/6*1e12
let ring_mhz = 6/(t_b-t_a)/1e6

* replicas at the reference's falling edge of 38 ns, the one the pulses follow, once the follower has settled
meas tran r_fall when v(ref_p)=v(ref_n) fall=1 td=32n
meas tran a_rise when v(repa_p)=v(repa_n) rise=1 td=$&r_fall
meas tran b_rise when v(repb_p)=v(repb_n) rise=1 td=$&r_fall
let repa_ps = (a_rise-r_fall)*1e12
let repb_ps = (b_rise-a_rise)*1e12
let repa_minus_stage_ps = repa_ps-stage_ps
let repb_minus_stage_ps = repb_ps-stage_ps
meas tran vrail_v avg v(xring.vrail) from=30n
meas tran vrep_v avg v(xring.vrep) from=30n
meas tran iring avg i(vring_supply) from=30n to=40n
let power_mw = -iring*v(vddr)[0]*1e3

echo "ring_mhz = $&ring_mhz"
echo "stage_delay_ps = $&stage_ps"
echo "repa_delay_ps = $&repa_ps"
echo "repb_delay_ps = $&repb_ps"
echo "repa_minus_stage_ps = $&repa_minus_stage_ps"
echo "replica_minus_stage_ps = $&repb_minus_stage_ps"
echo "vrail_v = $&vrail_v"
echo "vrep_v = $&vrep_v"
echo "power_with_replicas_mw = $&power_mw"
.endc

.end
