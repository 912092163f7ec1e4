.subckt aligner vdd vss trig tap div_align pol restart

* input gates
ctrig trig vss 3f
ctap tap vss 2f
calign div_align vss 2f

* pol samples the tap 250 ps after trig, restart samples div_align at trig
bhalf half vss V = 0.5*v(vdd,vss)
asense [%vd(trig half) %vd(tap half) %vd(div_align half)] [trig_d tap_d align_d] aligner_sense
alate trig_d trig_late aligner_delay
apol tap_d trig_late null null pol_d null aligner_flop
arestart align_d trig_d null null restart_d null aligner_flop
aout [pol_d restart_d] [pol_u restart_u] aligner_out
bpol poldrive vss V = v(vdd,vss)*v(pol_u,vss)
rpol poldrive pol 300
brestart restartdrive vss V = v(vdd,vss)*v(restart_u,vss)
rrestart restartdrive restart 300
.model aligner_sense adc_bridge in_low=0 in_high=0 rise_delay=20p fall_delay=20p
.model aligner_delay d_buffer rise_delay=250p fall_delay=250p
.model aligner_flop d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=70p fall_delay=70p ic=0
.model aligner_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=30p t_fall=30p
.ends
