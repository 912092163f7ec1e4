phase_buffer bench
.include ../circuits/phase_buffer.spice

.param freq=800e6 common=0.65 amplitude=0.6 rsource=1k

* supplies
vsupply vdd 0 {vdd}
vsupply_parked vdd_parked 0 {vdd}
vground vss 0 0
vawake awake 0 0
vasleep asleep 0 {vdd}

* ring nodes through a ring-like weak drive
vinp inp_source 0 sin({common} {amplitude} {freq} 0 0 0)
vinn inn_source 0 sin({common} {amplitude} {freq} 0 0 180)
rinp inp_source inp {rsource}
rinn inn_source inn {rsource}
xbuffer vdd vss inp inn awake out phase_buffer
cload out vss 20f

* parked copy
vinp_parked inp_parked_source 0 sin({common} {amplitude} {freq} 0 0 0)
vinn_parked inn_parked_source 0 sin({common} {amplitude} {freq} 0 0 180)
rinp_parked inp_parked_source inp_parked {rsource}
rinn_parked inn_parked_source inn_parked {rsource}
xparked vdd_parked vss inp_parked inn_parked asleep out_parked phase_buffer
cload_parked out_parked vss 20f

* the power and capacitance windows end at nine periods, inside the run
.tran 2p 12n

.control
set num_threads=1
run
let supply = v(vdd)[0]
let half = supply/2
let low = supply*0.1
let high = supply*0.9
let period = 1/800e6
let t0 = 5*period
let t1 = 9*period
let t_end = time[length(time)-1]
if t1 > t_end
  echo buffer.sp: the measurement window ends after the transient
  quit 1
end
let vdiff = v(inp) - v(inn)

* edges after the fifth rising input crossing
meas tran t_in_rise when vdiff=0 rise=5
meas tran t_out_rise when v(out)=$&half rise=1 td=$&t_in_rise
meas tran t10r when v(out)=$&low rise=1 td=$&t_in_rise
meas tran t90r when v(out)=$&high rise=1 td=$&t10r
meas tran t_in_fall when vdiff=0 fall=1 td=$&t_in_rise
meas tran t_out_fall when v(out)=$&half fall=1 td=$&t_in_fall
meas tran t90f when v(out)=$&high fall=1 td=$&t_in_fall
meas tran t10f when v(out)=$&low fall=1 td=$&t90f
meas tran t_next_rise when v(out)=$&half rise=1 td=$&t_out_fall
let buf_delay_ps = (t_out_rise - t_in_rise)*1e12
let buf_delay_fall_ps = (t_out_fall - t_in_fall)*1e12
let buf_rise_ps = (t90r - t10r)*1e12
let buf_fall_ps = (t10f - t90f)*1e12
let buf_duty_pct = 100*(t_out_fall - t_out_rise)/(t_next_rise - t_out_rise)

* power over four cycles
meas tran supply_charge integ i(vsupply) from=$&t0 to=$&t1
let buf_power_uw = -supply*supply_charge/(t1 - t0)*1e6

* input capacitance from the charge each input draws, Miller included
meas tran vin_min min v(inp) from=$&t0 to=$&t1
meas tran vin_max max v(inp) from=$&t0 to=$&t1
let current = abs(i(vinp))
meas tran charge_inp integ current from=$&t0 to=$&t1
let current = abs(i(vinn))
meas tran charge_inn integ current from=$&t0 to=$&t1
let buf_cin_inp_ff = charge_inp/(8*(vin_max - vin_min))*1e15
let buf_cin_inn_ff = charge_inn/(8*(vin_max - vin_min))*1e15
let buf_cin_ff = buf_cin_inp_ff
if buf_cin_inn_ff > buf_cin_inp_ff
  let buf_cin_ff = buf_cin_inn_ff
end

* parked
meas tran parked_max max v(out_parked) from=$&t0 to=$&t1
meas tran parked_charge integ i(vsupply_parked) from=$&t0 to=$&t1
let buf_parked_mv = parked_max*1e3
let buf_parked_current_na = -parked_charge/(t1 - t0)*1e9

print buf_delay_ps buf_delay_fall_ps buf_rise_ps buf_fall_ps buf_duty_pct buf_power_uw buf_cin_ff buf_cin_inp_ff buf_cin_inn_ff buf_parked_mv buf_parked_current_na
.endc
.end
