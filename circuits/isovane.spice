* isovane analog top

.subckt isovane vdd vss ref_in ph0 ph1 ph2 ph3 ph4 ph5
+ band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ inj_en inj2_en div_sel0 div_sel1 div_invert div_align det_trim0 det_trim1 det_trim2 det_trim3 det_trim4 sleep rst_n
+ ref_clk div_out early pol

* reference and bias
xref vdd vss ref_in sleep ref_clk ref_p ref_n ref_buffer
xbias vdd vss sleep vbn bias
xdac vdd vss vbn sleep fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 vring fine_dac

* ring with replicas
xring vdd vss vring vbn sleep band0 band1 band2 band3 band4 inj1 inj2 ref_p ref_n
+ repa_p repa_n repb_p repb_n s1p s1n s2p s2n s3p s3n ring_core

* replica receivers
xrxa vdd vss repa_p repa_n sleep trig_a phase_buffer
xrxb vdd vss repb_p repb_n sleep trig_b phase_buffer

* injection pulses
xpulse1 vdd vss trig_a inj_en inj1 pulse_gen
xpulse2 vdd vss trig_b inj2_en inj2 pulse_gen

* detector clock, from replica a's input
xdet vdd vss ref_p ref_n sleep det_trim0 det_trim1 det_trim2 det_trim3 det_trim4 det_clk det_delay

* phases
xph0 vdd vss s1p s1n sleep ph0 phase_buffer
xph1 vdd vss s2n s2p sleep ph1 phase_buffer
xph2 vdd vss s3p s3n sleep ph2 phase_buffer
xph3 vdd vss s1n s1p sleep ph3 phase_buffer
xph4 vdd vss s2p s2n sleep ph4 phase_buffer
xph5 vdd vss s3n s3p sleep ph5 phase_buffer

* taps, identical to the phase buffers so every ring node sees the same load
xtap0 vdd vss s1p s1n sleep tap0 phase_buffer
xtap1 vdd vss s2n s2p sleep tap1 phase_buffer
xtap2 vdd vss s3p s3n sleep tap2 phase_buffer
xtap3 vdd vss s1n s1p sleep tap3 phase_buffer
xtap4 vdd vss s2p s2n sleep tap4 phase_buffer
xtap5 vdd vss s3n s3p sleep tap5 phase_buffer

* divider path
xalign vdd vss trig_a trig_b tap5 div_align rst_n sleep pol restart aligner
xdiv vdd vss tap5 tap2 div_invert div_sel0 div_sel1 restart sleep div_out div_outb divider
xbbpd vdd vss det_clk div_out div_outb early bbpd

* wire estimates
cw_refp ref_p vss 6f
cw_refn ref_n vss 6f
cw_trig_a trig_a vss 12f
cw_trig_b trig_b vss 6f
cw_inj1 inj1 vss 5f
cw_inj2 inj2 vss 5f
cw_det_clk det_clk vss 8f
cw_s1p s1p vss 4f
cw_s1n s1n vss 4f
cw_s2p s2p vss 4f
cw_s2n s2n vss 4f
cw_s3p s3p vss 4f
cw_s3n s3n vss 4f
cw_tap0 tap0 vss 5f
cw_tap1 tap1 vss 5f
cw_tap2 tap2 vss 5f
cw_tap3 tap3 vss 5f
cw_tap4 tap4 vss 5f
cw_tap5 tap5 vss 5f
cw_restart restart vss 3f
cw_div_out div_out vss 5f
cw_div_outb div_outb vss 5f
cw_vring vring vss 10f
cw_vbn vbn vss 10f
.ends
