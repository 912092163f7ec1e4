isovane closed loop on behavioural blocks

.param vdd=1.8
.csparam vdd_level={vdd}
.param band_preset=16 fine_preset=262 trim_preset=7 ratio_preset=2
.func bit(code, k) {vdd*(floor(code/2**k) - 2*floor(code/2**(k+1)))}

.include ../../circuits/isovane.spice
.include ref_buffer.spice
.include bias.spice
.include fine_dac.spice
.include ring_core.spice
.include phase_buffer.spice
.include pulse_gen.spice
.include det_delay.spice
.include aligner.spice
.include divider.spice
.include bbpd.spice

* supply and reference, 100 MHz through 50 ohm
vdd vdd 0 {vdd}
vref ref_src 0 PULSE(0 {vdd} 1n 150p 150p 4.85n 10n)
rref ref_src ref_in 50

xtop vdd 0 ref_in ph0 ph1 ph2 ph3 ph4 ph5
+ band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8
+ inj_en inj2_en div_sel0 div_sel1 div_invert div_align det_trim0 det_trim1 det_trim2 det_trim3 sleep
+ ref_clk div_out early pol isovane

* loads
cph0 ph0 0 20f
cph1 ph1 0 20f
cph2 ph2 0 20f
cph3 ph3 0 20f
cph4 ph4 0 20f
cph5 ph5 0 20f
cref_clk ref_clk 0 20f

* reset released after two reference cycles, presets as levels
vrst rst_n 0 PWL(0 0 21n 0 21.1n {vdd})
vband0 band_preset0 0 {bit(band_preset, 0)}
vband1 band_preset1 0 {bit(band_preset, 1)}
vband2 band_preset2 0 {bit(band_preset, 2)}
vband3 band_preset3 0 {bit(band_preset, 3)}
vband4 band_preset4 0 {bit(band_preset, 4)}
vfine0 fine_preset0 0 {bit(fine_preset, 0)}
vfine1 fine_preset1 0 {bit(fine_preset, 1)}
vfine2 fine_preset2 0 {bit(fine_preset, 2)}
vfine3 fine_preset3 0 {bit(fine_preset, 3)}
vfine4 fine_preset4 0 {bit(fine_preset, 4)}
vfine5 fine_preset5 0 {bit(fine_preset, 5)}
vfine6 fine_preset6 0 {bit(fine_preset, 6)}
vfine7 fine_preset7 0 {bit(fine_preset, 7)}
vfine8 fine_preset8 0 {bit(fine_preset, 8)}
vtrim0 trim_preset0 0 {bit(trim_preset, 0)}
vtrim1 trim_preset1 0 {bit(trim_preset, 1)}
vtrim2 trim_preset2 0 {bit(trim_preset, 2)}
vtrim3 trim_preset3 0 {bit(trim_preset, 3)}
vratio0 ratio_preset0 0 {bit(ratio_preset, 0)}
vratio1 ratio_preset1 0 {bit(ratio_preset, 1)}

* logic through d_cosim, 0.5 ns clock to output
ain [ref_clk rst_n early pol
+ band_preset0 band_preset1 band_preset2 band_preset3 band_preset4
+ fine_preset0 fine_preset1 fine_preset2 fine_preset3 fine_preset4
+ fine_preset5 fine_preset6 fine_preset7 fine_preset8
+ trim_preset0 trim_preset1 trim_preset2 trim_preset3 ratio_preset0 ratio_preset1]
+ [d_ref_clk d_rst_n d_early d_pol
+ d_band_preset0 d_band_preset1 d_band_preset2 d_band_preset3 d_band_preset4
+ d_fine_preset0 d_fine_preset1 d_fine_preset2 d_fine_preset3 d_fine_preset4
+ d_fine_preset5 d_fine_preset6 d_fine_preset7 d_fine_preset8
+ d_trim_preset0 d_trim_preset1 d_trim_preset2 d_trim_preset3 d_ratio_preset0 d_ratio_preset1] to_logic
alogic [d_ref_clk d_rst_n d_early d_pol
+ d_band_preset0 d_band_preset1 d_band_preset2 d_band_preset3 d_band_preset4
+ d_fine_preset0 d_fine_preset1 d_fine_preset2 d_fine_preset3 d_fine_preset4
+ d_fine_preset5 d_fine_preset6 d_fine_preset7 d_fine_preset8
+ d_trim_preset0 d_trim_preset1 d_trim_preset2 d_trim_preset3 d_ratio_preset0 d_ratio_preset1]
+ [d_band0 d_band1 d_band2 d_band3 d_band4
+ d_fine0 d_fine1 d_fine2 d_fine3 d_fine4 d_fine5 d_fine6 d_fine7 d_fine8
+ d_inj_en d_inj2_en d_div_sel0 d_div_sel1 d_div_invert d_div_align
+ d_det_trim0 d_det_trim1 d_det_trim2 d_det_trim3 d_sleep d_lock d_cal_fail] logic
aout [d_band0 d_band1 d_band2 d_band3 d_band4
+ d_fine0 d_fine1 d_fine2 d_fine3 d_fine4 d_fine5 d_fine6 d_fine7 d_fine8
+ d_inj_en d_inj2_en d_div_sel0 d_div_sel1 d_div_invert d_div_align
+ d_det_trim0 d_det_trim1 d_det_trim2 d_det_trim3 d_sleep d_lock d_cal_fail]
+ [band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8
+ inj_en inj2_en div_sel0 div_sel1 div_invert div_align det_trim0 det_trim1 det_trim2 det_trim3
+ sleep lock cal_fail] from_logic

* one threshold, so a bridge never hands the logic an unknown clock level
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model logic d_cosim simulation="ivlng" sim_args=["isovane_cosim.vvp"] delay=500p
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* ring started away from both lock points
.ic v(xtop.s1p)=1.2 v(xtop.s1n)=0 v(xtop.s2p)=0 v(xtop.s2n)=1.2 v(xtop.s3p)=1.2 v(xtop.s3n)=0

.option method=trap noinit xtrtol=7

.control
set num_threads=1

* the compiled logic is taken from logic_build (ngspice -D logic_build=DIR), else from
* build/behavioural of this work tree, through a link in the run folder
if $?logic_build
  shell ln -sf $logic_build/isovane_cosim.vvp isovane_cosim.vvp
else
  shell ln -sf $inputdir/../../build/behavioural/isovane_cosim.vvp isovane_cosim.vvp
end
tran 10p 1.5u 0 25p

* codes and lock from the waveforms
let high = vdd_level/2
let fine_code = (v(fine0) gt high) + 2*(v(fine1) gt high) + 4*(v(fine2) gt high)
+ + 8*(v(fine3) gt high) + 16*(v(fine4) gt high) + 32*(v(fine5) gt high)
+ + 64*(v(fine6) gt high) + 128*(v(fine7) gt high) + 256*(v(fine8) gt high)
let last = length(time) - 1
let fine_code_end = fine_code[last]
echo fine_code_end = $&fine_code_end

let lock_cycles = -1
let lock_time_ns = -1
let lock_held = 0
let lock_time_s = vecmin(time + 1*(v(lock) le high))
if lock_time_s < 1
  let lock_cycles = floor((lock_time_s - 21.1e-9)/10e-9) + 1
  let lock_time_ns = lock_time_s*1e9
  let lock_held = vecmin(v(lock) + vdd_level*(time lt lock_time_s)) gt high
end
echo lock_cycles = $&lock_cycles
echo lock_time_ns = $&lock_time_ns
echo lock_held = $&lock_held

* waveforms for the loop script, one time column
set wr_singlescale
set wr_vecnames
wrdata loop_waves.txt v(ph0) v(ref_in) v(lock) v(fine0) v(fine1) v(fine2) v(fine3) v(fine4)
+ v(fine5) v(fine6) v(fine7) v(fine8)
.endc

.end
