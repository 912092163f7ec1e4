.subckt bbpd vdd vss clk inp inn early

* input gates
cclk clk vss 3f
cinp inp vss 2f
cinn inn vss 2f

* decision on clk rising, held to the next
bhalf half vss V = 0.5*v(vdd,vss)
asense [%vd(clk half) %vd(inp inn)] [clk_d diff_d] bbpd_sense
adecide diff_d clk_d null null dec_d null bbpd_latch
aout [dec_d] [dec] bbpd_out
bdrive drive vss V = v(vdd,vss)*v(dec,vss)
rdrive drive early 300
.model bbpd_sense adc_bridge in_low=0 in_high=0 rise_delay=20p fall_delay=20p
.model bbpd_latch d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=70p fall_delay=70p ic=0
.model bbpd_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=30p t_fall=30p
.ends
