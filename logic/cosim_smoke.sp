isovane logic co-simulation smoke test

.param vdd=1.8
.option noinit
.csparam vdd={vdd}

* reference, rst_n released after two cycles, tie levels
vref ref 0 PULSE(0 {vdd} 2n 100p 100p 4.9n 10n)
vrst rst_n 0 PWL(0 0 21n 0 21.1n {vdd})
vhi hi 0 {vdd}
vlo lo 0 0

* inputs: ref_clk rst_n early pol div_out sleep_req wr, addr 10 (band read back), wdata,
* then use_presets high, band 22, fine 812, trim 5, ratio 8, trim_search low and fine bit 9 (LSB first)
* early held high (ring fast) and pol low (wrong crossing, so div_invert = 1)
ain [ref rst_n hi lo lo lo lo
+ lo hi lo hi
+ lo lo lo lo lo lo lo lo
+ hi
+ lo hi hi lo hi
+ lo lo hi hi lo hi lo lo hi
+ hi lo hi lo lo
+ lo hi
+ lo
+ hi]
+ [d_ref d_rst d_early d_pol d_div_out d_sleep_req d_wr
+ d_addr0 d_addr1 d_addr2 d_addr3
+ d_wdata0 d_wdata1 d_wdata2 d_wdata3 d_wdata4 d_wdata5 d_wdata6 d_wdata7
+ d_use_presets
+ d_band0 d_band1 d_band2 d_band3 d_band4
+ d_fpre0 d_fpre1 d_fpre2 d_fpre3 d_fpre4 d_fpre5 d_fpre6 d_fpre7 d_fpre8
+ d_tpre0 d_tpre1 d_tpre2 d_tpre3 d_tpre4
+ d_ratio0 d_ratio1
+ d_trim_search
+ d_fpre9] in_bridge
* one threshold: a bridge output passing through x would give the logic two
* rising clock edges, 0 to x and x to 1
.model in_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p

* logic, 0.5 ns clock to output
alogic [d_ref d_rst d_early d_pol d_div_out d_sleep_req d_wr
+ d_addr0 d_addr1 d_addr2 d_addr3
+ d_wdata0 d_wdata1 d_wdata2 d_wdata3 d_wdata4 d_wdata5 d_wdata6 d_wdata7
+ d_use_presets
+ d_band0 d_band1 d_band2 d_band3 d_band4
+ d_fpre0 d_fpre1 d_fpre2 d_fpre3 d_fpre4 d_fpre5 d_fpre6 d_fpre7 d_fpre8
+ d_tpre0 d_tpre1 d_tpre2 d_tpre3 d_tpre4
+ d_ratio0 d_ratio1
+ d_trim_search
+ d_fpre9]
+ [q_band0 q_band1 q_band2 q_band3 q_band4
+ q_fine0 q_fine1 q_fine2 q_fine3 q_fine4 q_fine5 q_fine6 q_fine7 q_fine8
+ q_inj_en q_inj2_en q_div_sel0 q_div_sel1 q_div_invert q_div_align
+ q_trim0 q_trim1 q_trim2 q_trim3 q_trim4 q_sleep q_lock q_cal_fail
+ q_rdata0 q_rdata1 q_rdata2 q_rdata3 q_rdata4 q_rdata5 q_rdata6 q_rdata7
+ q_fine9] logic_model
.model logic_model d_cosim simulation="ivlng" sim_args=["isovane_cosim.vvp"] delay=500p

* outputs
aout [q_band0 q_band1 q_band2 q_band3 q_band4
+ q_fine0 q_fine1 q_fine2 q_fine3 q_fine4 q_fine5 q_fine6 q_fine7 q_fine8
+ q_inj_en q_inj2_en q_div_sel0 q_div_sel1 q_div_invert q_div_align
+ q_trim0 q_trim1 q_trim2 q_trim3 q_trim4 q_sleep q_lock q_cal_fail
+ q_rdata0 q_rdata1 q_rdata2 q_rdata3 q_rdata4 q_rdata5 q_rdata6 q_rdata7
+ q_fine9]
+ [band0 band1 band2 band3 band4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8
+ inj_en inj2_en div_sel0 div_sel1 div_invert div_align
+ trim0 trim1 trim2 trim3 trim4 sleep lock cal_fail
+ rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7
+ fine9] out_bridge
.model out_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

.control
set num_threads=1

* the compiled logic is looked up in logic_build (ngspice -D logic_build=DIR),
* else in build/logic beside this deck's folder
if $?logic_build
  cd $logic_build
else
  cd $inputdir/../build/logic
end
tran 10p 300n

let high = vdd/2
let fine_code = (v(fine0) gt high) + 2*(v(fine1) gt high) + 4*(v(fine2) gt high)
+ + 8*(v(fine3) gt high) + 16*(v(fine4) gt high) + 32*(v(fine5) gt high)
+ + 64*(v(fine6) gt high) + 128*(v(fine7) gt high) + 256*(v(fine8) gt high)
+ + 512*(v(fine9) gt high)
let band_code = (v(band0) gt high) + 2*(v(band1) gt high) + 4*(v(band2) gt high)
+ + 8*(v(band3) gt high) + 16*(v(band4) gt high)
let trim_code = (v(trim0) gt high) + 2*(v(trim1) gt high) + 4*(v(trim2) gt high)
+ + 8*(v(trim3) gt high) + 16*(v(trim4) gt high)
let rdata_code = (v(rdata0) gt high) + 2*(v(rdata1) gt high) + 4*(v(rdata2) gt high)
+ + 8*(v(rdata3) gt high) + 16*(v(rdata4) gt high) + 32*(v(rdata5) gt high)
+ + 64*(v(rdata6) gt high) + 128*(v(rdata7) gt high)

* before reset release, after injection on, at the end
meas tran fine_reset find fine_code at=15n
meas tran inj_en_reset find v(inj_en) at=15n
meas tran band_injected find band_code at=150n
meas tran fine_injected find fine_code at=150n
meas tran trim_injected find trim_code at=150n
meas tran rdata_injected find rdata_code at=150n
meas tran inj_en_injected find v(inj_en) at=150n
meas tran div_invert_injected find v(div_invert) at=150n
meas tran div_align_injected find v(div_align) at=150n
let last = length(time) - 1
let fine_end = fine_code[last]
let inj_en_end = v(inj_en)[last]/vdd
let div_invert_end = v(div_invert)[last]/vdd
echo fine_code_end = $&fine_end
echo inj_en_end = $&inj_en_end
echo div_invert_end = $&div_invert_end
.endc

.end
