pulse path bench: ref_buffer, pulse_gen, det_delay

.include ../circuits/ref_buffer.spice
.include ../circuits/pulse_gen.spice
.include ../circuits/det_delay.spice
.include ../circuits/phase_buffer.spice

.csparam vsupply = {vdd}
.param sleep_level = 0

* supplies, one for each measured block
vrb vdd_rb 0 {vdd}
vpg vdd_pg 0 {vdd}
vdd_det vdd_dd 0 {vdd}
vrx vdd_rx 0 {vdd}

* reference: 100 MHz, 150 ps edges, 50 ohm source
vref ref_src 0 PULSE(0 {vdd} 1n 150p 150p 4.85n 10n)
rref ref_src ref_in 50

xrb vdd_rb 0 ref_in 0 ref_clk ref_p ref_n ref_buffer

* logic clock and replica A input pair
cclk ref_clk 0 20f
cap_p ref_p 0 8f
cap_n ref_n 0 8f

* receiver in place of replica A's, which inverts: it resolves ref_n against ref_p and fires
* pulse 1 and the aligner's trigger (3 fF) on the reference's falling edge
* asleep from 50 ps to 40 ns while sleep_level is high
vsleep sleep 0 pulse(0 {sleep_level} 0 50p 50p 40n 1)
xrx vdd_rx 0 ref_n ref_p sleep trig phase_buffer
ctrig trig 0 3f

* pulse 1
xpg1 vdd_pg 0 trig vdd_pg pulse1 pulse_gen

* injection switch load on pulse 1: stage nodes near 0.6 V, a few fF each
vmid ring_mid 0 0.6
rsd ring_mid sw_d 20k
rss ring_mid sw_s 20k
csd sw_d 0 5f
css sw_s 0 5f
xmsw sw_d pulse1 sw_s 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=1 m=1
cw_pulse1 pulse1 0 5f

* detector clock from replica a's input pair, trim code set from the control block
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
xdd vdd_dd 0 ref_p ref_n sleep t0 t1 t2 t3 t4 clk det_delay
cclk_sa clk 0 23f

.control
set num_threads=1
let vhi = vsupply
let vth = vsupply/2
let vlo = vsupply*0.1
let vup = vsupply*0.9

* code 0: two reference cycles, figures taken on the second
tran 0.5p 19n 0 5p

* reference buffer
meas tran refbuf_delay_s trig v(ref_in) val=$&vth rise=1 td=10n targ v(ref_p) val=$&vth rise=1 td=10n
meas tran skew_rise_s trig v(ref_p) val=$&vth rise=1 td=10n targ v(ref_n) val=$&vth fall=1 td=10n
meas tran skew_fall_s trig v(ref_p) val=$&vth fall=1 td=5n targ v(ref_n) val=$&vth rise=1 td=5n
meas tran refclk_delay_s trig v(ref_in) val=$&vth rise=1 td=10n targ v(ref_clk) val=$&vth rise=1 td=10n
let refbuf_delay_ps = refbuf_delay_s*1e12
let refclk_delay_ps = refclk_delay_s*1e12
meas tran refp_rise_s trig v(ref_p) val=$&vlo rise=1 td=10n targ v(ref_p) val=$&vup rise=1 td=10n
let refpn_skew_ps = max(abs(skew_rise_s), abs(skew_fall_s))*1e12
let refp_rise_ps = refp_rise_s*1e12
print refbuf_delay_ps refclk_delay_ps refpn_skew_ps refp_rise_ps

* pulse 1
meas tran pulse_width_s trig v(pulse1) val=$&vth rise=1 td=10n targ v(pulse1) val=$&vth fall=1 td=10n
meas tran pulse_delay_s trig v(trig) val=$&vth rise=1 td=10n targ v(pulse1) val=$&vth rise=1 td=10n
meas tran pulse_top_v max v(pulse1) from=16n to=17n
meas tran pulse_rise_s trig v(pulse1) val=$&vlo rise=1 td=10n targ v(pulse1) val=$&vup rise=1 td=10n
meas tran pulse_fall_s trig v(pulse1) val=$&vup fall=1 td=10n targ v(pulse1) val=$&vlo fall=1 td=10n
meas tran trig_rise_s trig v(trig) val=$&vlo rise=1 td=10n targ v(trig) val=$&vup rise=1 td=10n
meas tran pulse_glitch_v max v(pulse1) from=7.5n to=15.5n
let pulse_width_ps = pulse_width_s*1e12
let pulse_delay_ps = pulse_delay_s*1e12
let pulse_rise_ps = pulse_rise_s*1e12
let pulse_fall_ps = pulse_fall_s*1e12
let trig_rise_ps = trig_rise_s*1e12
print pulse_width_ps pulse_delay_ps pulse_top_v pulse_glitch_v pulse_rise_ps pulse_fall_ps trig_rise_ps

* detector clock after the reference pair and after pulse 1's trailing edge, its high and low times
meas tran detclk_ref_s trig v(ref_p) val=$&vth fall=1 td=10n targ v(clk) val=$&vth rise=1 td=10n
meas tran detclk_c0_s trig v(pulse1) val=$&vth fall=1 td=10n targ v(clk) val=$&vth rise=1 td=10n
meas tran clk_high_s trig v(clk) val=$&vth rise=1 td=5n targ v(clk) val=$&vth fall=1 td=5n
meas tran clk_low_s trig v(clk) val=$&vth fall=1 td=5n targ v(clk) val=$&vth rise=2 td=5n
meas tran clk_rise_s trig v(clk) val=$&vlo rise=1 td=5n targ v(clk) val=$&vup rise=1 td=5n
let detclk_ref_ps = detclk_ref_s*1e12
let detclk_delay_c0_ps = detclk_c0_s*1e12
let clk_high_ns = clk_high_s*1e9
let clk_low_ns = clk_low_s*1e9
let clk_rise_ps = clk_rise_s*1e12
print detclk_ref_ps detclk_delay_c0_ps clk_high_ns clk_low_ns clk_rise_ps

* power over the first reference cycle
meas tran refbuf_current_a avg i(vrb) from=0.5n to=10.5n
meas tran pulse_current_a avg i(vpg) from=0.5n to=10.5n
meas tran det_current_a avg i(vdd_det) from=0.5n to=10.5n
let refbuf_power_mw = -refbuf_current_a*vhi*1e3
let pulse_power_mw = -pulse_current_a*vhi*1e3
let det_power_mw = -det_current_a*vhi*1e3
let power_mw = refbuf_power_mw + pulse_power_mw + det_power_mw
print refbuf_power_mw pulse_power_mw det_power_mw power_mw

* codes either side of every carry, and 31, on the first falling reference edge against code 0 on the same edge
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
tran 0.5p 9n 0 5p
meas tran first_c0_s trig v(ref_p) val=$&vth fall=1 targ v(clk) val=$&vth rise=1 td=6n
set first_c0 = "$&first_c0_s"
alter vt0 dc = $&vhi
tran 0.5p 9n 0 5p
meas tran first_c1_s trig v(ref_p) val=$&vth fall=1 targ v(clk) val=$&vth rise=1 td=6n
set first_c1 = "$&first_c1_s"
alter vt0 dc = 0
alter vt1 dc = $&vhi
tran 0.5p 9n 0 5p
meas tran first_c2_s trig v(ref_p) val=$&vth fall=1 targ v(clk) val=$&vth rise=1 td=6n
set first_c2 = "$&first_c2_s"
alter vt0 dc = $&vhi
tran 0.5p 9n 0 5p
meas tran first_c3_s trig v(ref_p) val=$&vth fall=1 targ v(clk) val=$&vth rise=1 td=6n
set first_c3 = "$&first_c3_s"
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = $&vhi
tran 0.5p 9n 0 5p
meas tran first_c4_s trig v(ref_p) val=$&vth fall=1 targ v(clk) val=$&vth rise=1 td=6n
set first_c4 = "$&first_c4_s"
alter vt0 dc = $&vhi
alter vt1 dc = $&vhi
tran 0.5p 9n 0 5p
meas tran first_c7_s trig v(ref_p) val=$&vth fall=1 targ v(clk) val=$&vth rise=1 td=6n
set first_c7 = "$&first_c7_s"
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = $&vhi
tran 0.5p 9n 0 5p
meas tran first_c8_s trig v(ref_p) val=$&vth fall=1 targ v(clk) val=$&vth rise=1 td=6n
set first_c8 = "$&first_c8_s"
alter vt0 dc = $&vhi
alter vt1 dc = $&vhi
alter vt2 dc = $&vhi
tran 0.5p 9n 0 5p
meas tran first_c15_s trig v(ref_p) val=$&vth fall=1 targ v(clk) val=$&vth rise=1 td=6n
set first_c15 = "$&first_c15_s"
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = $&vhi
tran 0.5p 9n 0 5p
meas tran first_c16_s trig v(ref_p) val=$&vth fall=1 targ v(clk) val=$&vth rise=1 td=6n
set first_c16 = "$&first_c16_s"
alter vt0 dc = $&vhi
alter vt1 dc = $&vhi
alter vt2 dc = $&vhi
alter vt3 dc = $&vhi
tran 0.5p 9n 0 5p
meas tran first_c31_s trig v(ref_p) val=$&vth fall=1 targ v(clk) val=$&vth rise=1 td=6n
set first_c31 = "$&first_c31_s"
let trim_lsb_ps = ($first_c31 - $first_c0)/31*1e12
let trim_range_ps = ($first_c31 - $first_c0)*1e12
let trim_step_first_ps = ($first_c1 - $first_c0)*1e12
let trim_step_2_ps = ($first_c2 - $first_c1)*1e12
let trim_step_3_ps = ($first_c3 - $first_c2)*1e12
let trim_step_4_ps = ($first_c4 - $first_c3)*1e12
let trim_step_8_ps = ($first_c8 - $first_c7)*1e12
let trim_carry_step_ps = ($first_c16 - $first_c15)*1e12
let trim_step_max_ps = max(trim_step_first_ps, trim_carry_step_ps)
let trim_step_max_ps = max(trim_step_max_ps, trim_step_2_ps)
let trim_step_max_ps = max(trim_step_max_ps, trim_step_3_ps)
let trim_step_max_ps = max(trim_step_max_ps, trim_step_4_ps)
let trim_step_max_ps = max(trim_step_max_ps, trim_step_8_ps)
let trim_step_max_ps = max(trim_step_max_ps, trim_lsb_ps)
let trim_step_min_ps = min(trim_step_first_ps, trim_carry_step_ps)
let trim_step_min_ps = min(trim_step_min_ps, trim_step_2_ps)
let trim_step_min_ps = min(trim_step_min_ps, trim_step_3_ps)
let trim_step_min_ps = min(trim_step_min_ps, trim_step_4_ps)
let trim_step_min_ps = min(trim_step_min_ps, trim_step_8_ps)
print trim_lsb_ps trim_step_first_ps trim_step_2_ps trim_step_3_ps trim_step_4_ps trim_step_8_ps trim_carry_step_ps
print trim_step_max_ps trim_step_min_ps trim_range_ps

* asleep with the reference running, then woken at 40 ns; reset returns the trim to code 0
alterparam sleep_level = $&vhi
reset
tran 5p 200n 0 5p
meas tran det_sleep_a avg i(vdd_det) from=25n to=35n
let det_sleep_ua = -det_sleep_a*1e6
* the detector clock 16 and 106 ns after the wake, against its settled delay at 190 ns
meas tran settled_ref_s when v(ref_p)=$&vth fall=1 td=185n
meas tran settled_clk_s when v(clk)=$&vth rise=1 td=$&settled_ref_s
let settled_ps = (settled_clk_s - settled_ref_s)*1e12
meas tran wake16_ref_s when v(ref_p)=$&vth fall=1 td=50n
meas tran wake16_clk_s when v(clk)=$&vth rise=1 td=$&wake16_ref_s
meas tran wake106_ref_s when v(ref_p)=$&vth fall=1 td=140n
meas tran wake106_clk_s when v(clk)=$&vth rise=1 td=$&wake106_ref_s
let wake_16ns_error_ps = (wake16_clk_s - wake16_ref_s)*1e12 - settled_ps
let wake_106ns_error_ps = (wake106_clk_s - wake106_ref_s)*1e12 - settled_ps
meas tran mid_asleep_v find v(xdd.mid) at=39n
meas tran mid_settled_v find v(xdd.mid) at=195n
print det_sleep_ua settled_ps wake_16ns_error_ps wake_106ns_error_ps mid_asleep_v mid_settled_v
.endc

.end
