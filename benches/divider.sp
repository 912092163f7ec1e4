divider and aligner bench
.include ../circuits/divider.spice
.include ../circuits/aligner.spice
.include ../circuits/phase_buffer.spice

.param ftap=800e6 tsleep=34.75n talign=3n twake=10.7n twake_low=6.9n

* supplies, one a block for its power
vdiv6 vdd6 0 {vdd}
vdiv7 vdd7 0 {vdd}
vdiv8 vdd8 0 {vdd}
valign valign 0 {vdd}
vtrig_supply vdd_trig 0 {vdd}
vone one 0 {vdd}
vlow vdd_low 0 {vdd}
vss vss 0 0

* tap t5 and its complement t2, a rise about 50 ps after each trig
vtap_a tap_a_src 0 pulse(0 {vdd} 100p 35p 35p {0.5/ftap-35p} {1/ftap})
rtap_a tap_a_src tap_a 50
vtap_b tap_b_src 0 pulse({vdd} 0 100p 35p 35p {0.5/ftap-35p} {1/ftap})
rtap_b tap_b_src tap_b 50

* trig from a receiver like replica A's, rising near 2.5 ns + k 10 ns
vtrig_p trig_p 0 pulse(0.05 1.25 2.35n 100p 100p 4.9n 10n)
vtrig_n trig_n 0 pulse(1.25 0.05 2.35n 100p 100p 4.9n 10n)
xtrig vdd_trig vss trig_p trig_n vss trig phase_buffer
ctrig trig vss 15f
* replica b's trigger, a ring stage later
vsample_p sample_p 0 pulse(0.05 1.25 {2.35n+1/(6*ftap)} 100p 100p 4.9n 10n)
vsample_n sample_n 0 pulse(1.25 0.05 {2.35n+1/(6*ftap)} 100p 100p 4.9n 10n)
xsample vdd_trig vss sample_p sample_n vss sample phase_buffer
csample sample vss 10f

* div_align 0.5 ns after the reference edge at 2.5 ns, held one period
valign_in div_align_src 0 pwl(0 0 {talign} 0 {talign+0.1n} {vdd} {talign+10n} {vdd} {talign+10.1n} 0)
ralign_in div_align_src div_align 500
* asleep until two tap edges before e0, which clears the counters and leaves out high at the load, and again from tsleep
vsleep sleep_src 0 pwl(0 {vdd} {twake} {vdd} {twake+50p} 0 {tsleep} 0 {tsleep+50p} {vdd})
rsleep sleep_src sleep 500
* a second set wakes five tap edges before e0, so out is low at the load
vsleep_low sleep_low_src 0 pwl(0 {vdd} {twake_low} {vdd} {twake_low+50p} 0)
rsleep_low sleep_low_src sleep_low 500

* aligners in the two lock states: t5 rising at trig, so high at the sample point, and t5 falling there
* both are cleared while their dividers sleep, as in the analog top; the logic's reset is released at 1 ns
vreset reset_src 0 pwl(0 0 1n 0 1.1n {vdd})
rreset reset_src rst_n 500
xalign_a valign vss trig sample tap_a div_align rst_n sleep pol_a restart aligner
xalign_b valign vss trig sample tap_b div_align rst_n sleep_low pol_b restart_b aligner

* power-up: an aligner on its own supply ramp, the reference already running, the logic in reset until 5 ns
* and div_align low; its restart must stay low throughout, whatever state its latches power up in
vpower vdd_power 0 pwl(0 0 2n {vdd})
vreset_power reset_power_src 0 pwl(0 0 5n 0 5.1n {vdd})
rreset_power reset_power_src rst_power 500
xpower vdd_power vss trig sample tap_a vss rst_power vss pol_power restart_power aligner
cpol_power pol_power vss 5f
crestart_power restart_power vss 3f
cpol_a pol_a vss 5f
cpol_b pol_b vss 5f
crestart_b restart_b vss 5f
crestart restart vss 3f

* dividers by 6, 7 and 8; the one by 7 sees the other lock state, t5 falling at trig, and counts t2
xdiv6 vdd6 vss tap_a tap_b vss vss vss restart sleep out6 outb6 divider
xdiv7 vdd7 vss tap_b tap_a one one vss restart sleep out7 outb7 divider
xdiv8 vdd8 vss tap_a tap_b vss vss one restart sleep out8 outb8 divider
* comparator input and logic input on each output
cout6 out6 vss 10f
coutb6 outb6 vss 10f
cout7 out7 vss 10f
coutb7 outb7 vss 10f
cout8 out8 vss 10f
coutb8 outb8 vss 10f
xlow6 vdd_low vss tap_a tap_b vss vss vss restart_b sleep_low low_out6 low_outb6 divider
xlow7 vdd_low vss tap_b tap_a one one vss restart_b sleep_low low_out7 low_outb7 divider
xlow8 vdd_low vss tap_a tap_b vss vss one restart_b sleep_low low_out8 low_outb8 divider
clow_out6 low_out6 vss 10f
clow_outb6 low_outb6 vss 10f
clow_out7 low_out7 vss 10f
clow_outb7 low_outb7 vss 10f
clow_out8 low_out8 vss 10f
clow_outb8 low_outb8 vss 10f

.control
set num_threads=1

* restart, ratio, duty and power at 800 MHz
let period = 1.25e-9
tran 25p 38.5n
meas tran supply avg v(one) from=1n to=2n
let half = supply / 2

* aligner timing at the trig edge of 12.5 ns
meas tran t_trig when v(trig)=$&half rise=2
meas tran t_tap when v(tap_a)=$&half rise=1 td=12n
meas tran t_sample when v(xalign_a.xpol.ck)=$&half rise=2
meas tran t_restart when v(restart)=$&half rise=1 td=$&t_trig
meas tran pol_a_v find v(pol_a) at=17n
meas tran pol_b_v find v(pol_b) at=17n
let tap_to_trig_ps = (t_tap - t_trig) * 1e12
let pol_sample_ps = (t_sample - t_tap) * 1e12
let restart_delay_ps = (t_restart - t_trig) * 1e12
let pol_high = pol_a_v / supply
let pol_low = pol_b_v / supply
print tap_to_trig_ps pol_sample_ps restart_delay_ps pol_high pol_low

* e0: first rise of the counted tap after its first fall after restart rises
meas tran t_fall when v(tap_a)=$&half fall=1 td=$&t_restart
meas tran t_e0 when v(tap_a)=$&half rise=1 td=$&t_fall
* the search starts past e0 + 2, beyond the extra rise at the load edge e0 + 1 when out was low before it
let t_search = t_e0 + 2.5 * period
let t_load = t_e0 + period
let samples = length(time)
let sample_time = time[1,samples-1]

foreach ratio 6 7 8
  meas tran t_rise1 when v(out$ratio)=$&half rise=1 td=$&t_search
  meas tran t_rise2 when v(out$ratio)=$&half rise=2 td=$&t_search
  meas tran t_fall1 when v(out$ratio)=$&half fall=1 td=$&t_rise1
  meas tran t_outb_fall when v(outb$ratio)=$&half fall=1 td=$&t_search
  meas tran t_outb_rise when v(outb$ratio)=$&half rise=1 td=$&t_rise1
  meas tran current avg i(vdiv$ratio) from=$&t_rise1 to=$&t_rise2
  meas tran sleep_current avg i(vdiv$ratio) from=36n to=38.5n
  meas tran sleep_out find v(out$ratio) at=38.5n
  let out_period = t_rise2 - t_rise1
  let div{$ratio}_ratio = out_period / period
  let div{$ratio}_restart_edges = floor((t_rise1 - t_e0) / period)
  let div{$ratio}_clk_to_out_ps = (t_rise1 - t_e0 - div{$ratio}_restart_edges * period) * 1e12
  let div{$ratio}_duty_pct = (t_fall1 - t_rise1) / out_period * 100
  let div{$ratio}_rise_skew_ps = (t_outb_fall - t_rise1) * 1e12
  let div{$ratio}_fall_skew_ps = (t_outb_rise - t_fall1) * 1e12
  let div{$ratio}_power_uw = -current * supply * 1e6
  let div{$ratio}_sleep_power_nw = -sleep_current * supply * 1e9
  let div{$ratio}_sleep_out_v = sleep_out
  print div{$ratio}_ratio div{$ratio}_restart_edges div{$ratio}_clk_to_out_ps div{$ratio}_duty_pct
  print div{$ratio}_rise_skew_ps div{$ratio}_fall_skew_ps div{$ratio}_power_uw div{$ratio}_sleep_power_nw div{$ratio}_sleep_out_v

  * out rises from e0 to before e0 + N - 1, and out's level at the load edge, in both sets
  let inside = (sample_time gt t_e0) * (sample_time lt t_e0 + ($ratio - 1.5) * period)
  let high = v(out$ratio) gt half
  let div{$ratio}_extra_rises = mean(((high[1,samples-1] - high[0,samples-2]) gt 0.5) * inside) * (samples - 1)
  let high = v(low_out$ratio) gt half
  let div{$ratio}_low_extra_rises = mean(((high[1,samples-1] - high[0,samples-2]) gt 0.5) * inside) * (samples - 1)
  meas tran t_low_rise1 when v(low_out$ratio)=$&half rise=1 td=$&t_search
  meas tran t_low_rise2 when v(low_out$ratio)=$&half rise=2 td=$&t_search
  let div{$ratio}_low_ratio = (t_low_rise2 - t_low_rise1) / period
  let div{$ratio}_low_restart_edges = floor((t_low_rise1 - t_e0) / period)
  meas tran load_out find v(out$ratio) at=$&t_load
  meas tran low_load_out find v(low_out$ratio) at=$&t_load
  let div{$ratio}_load_out_v = load_out
  let div{$ratio}_low_load_out_v = low_load_out
  print div{$ratio}_extra_rises div{$ratio}_low_extra_rises div{$ratio}_low_ratio div{$ratio}_low_restart_edges
  print div{$ratio}_load_out_v div{$ratio}_low_load_out_v
end
let extra_rises = div6_extra_rises + div7_extra_rises + div8_extra_rises
let extra_rises = extra_rises + div6_low_extra_rises + div7_low_extra_rises + div8_low_extra_rises
let out_duty_pct = div7_duty_pct
if div6_duty_pct < out_duty_pct
  let out_duty_pct = div6_duty_pct
end
if div8_duty_pct < out_duty_pct
  let out_duty_pct = div8_duty_pct
end
let restart_edges = div8_restart_edges
let clk_to_out_ps = div8_clk_to_out_ps
let power_uw = div8_power_uw
print out_duty_pct restart_edges clk_to_out_ps power_uw extra_rises

* highest tap frequency that all three ratios hold, no restart: 1.5 GHz, then 2 GHz if it passed or 1.2 GHz if not
set half = $&half
set fmax = 800
set first_passed = 0
alterparam tsleep=100n
alterparam talign=100n
alterparam twake=2n
alterparam twake_low=100n
foreach fmhz 1500 2000 1200
  set wanted = 1
  if $fmhz = 2000
    set wanted = $first_passed
  end
  if $fmhz = 1200
    set wanted = 1
    if $first_passed = 1
      set wanted = 0
    end
  end
  if $wanted = 1
    alterparam ftap={$fmhz * 1e6}
    reset
    let tstop = 3e-9 + 2.3 * 8e-6 / $fmhz
    let tstep = 1e-6 / $fmhz / 30
    tran $&tstep $&tstop
    let tap_period = 1e-6 / $fmhz
    set passed = 1
    foreach ratio 6 7 8
      let high = v(out$ratio) gt $half
      let points = length(high)
      let late = time[1,points-1] gt 3e-9
      let rises = mean(((high[1,points-1] - high[0,points-2]) gt 0.5) * late) * (points - 1)
      let measured = 0
      if rises > 1.5
        meas tran t_rise1 when v(out$ratio)=$half rise=1 td=3n
        meas tran t_rise2 when v(out$ratio)=$half rise=2 td=3n
        let measured = (t_rise2 - t_rise1) / tap_period
      end
      if abs(measured - $ratio) > 0.05
        set passed = 0
      end
      echo "ratio at $fmhz MHz, /$ratio: $&measured"
    end
    if $passed = 1
      if $fmhz = 1500
        set first_passed = 1
      end
      set fmax = $fmhz
    end
  end
end
echo "fmax_div_mhz = $fmax"

* power-up from zero: the restart's highest level before div_align is first sampled
alterparam ftap=800e6
reset
tran 25p 14n uic
meas tran power_restart_max max v(restart_power) from=0 to=14n
meas tran power_pol_max max v(pol_power) from=0 to=5n
let power_restart_high = power_restart_max gt $half
print power_restart_max power_pol_max power_restart_high
.endc
.end
