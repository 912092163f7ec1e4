rc low-pass driven by a 125 MHz pulse
vin in 0 PULSE(0 1.8 1n 100p 100p 3.9n 8n)
r1 in out 1k
c1 out 0 1p
vsupply supply 0 1.8
rload supply 0 1k

.control
set num_threads=1
tran 10p 60n
set wr_vecnames
wrdata rc_pulse_pairs.txt v(in) v(out) i(vsupply)
set wr_singlescale
wrdata rc_pulse_single.txt v(in) v(out) i(vsupply)
unset wr_vecnames
wrdata rc_pulse_bare.txt v(in) v(out) i(vsupply)
.endc
.end
