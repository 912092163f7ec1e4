.subckt divider vdd vss tap_a tap_b invert sel0 sel1 restart sleep out outb

* delay_ps from the selected tap crossing mid supply to out at mid supply, edge_ps from 10 to 90%
.param delay_ps=500 edge_ps=40
.param tau={(delay_ps - 12)*1e-12/3.5} hold=60p width={edge_ps*1e-12/(4.8*hold)}
.func hi(x) {smooth((x/v(vdd,vss) - 0.3)/0.4)}
.func smooth(u) {min(max(u,0),1)*min(max(u,0),1)*(3 - 2*min(max(u,0),1))}

* input gates
ctap_a tap_a vss 2f
ctap_b tap_b vss 2f
crestart restart vss 2f

* tap select, then a count of 6, 7 or 8; the first edge seeing restart high after low loads count 1,
* so out rises on the edges in step with the one before it, the crossing next to pulse 1
bhalf half vss V = 0.5*v(vdd,vss)
asense [%vd(tap_a half) %vd(tap_b half) %vd(invert half) %vd(sel0 half) %vd(sel1 half)
+ %vd(restart half) %vd(sleep half)] [a_d b_d invert_d sel0_d sel1_d restart_d sleep_d] divider_sense
aselect [a_d b_d invert_d] [clk_d] divider_select
anext [c0 c1 c2 sel0_d sel1_d restart_d previous] [c0_next c1_next c2_next out_next] divider_next
ac0 c0_next clk_d null sleep_d c0 null divider_flop
ac1 c1_next clk_d null sleep_d c1 null divider_flop
ac2 c2_next clk_d null sleep_d c2 null divider_flop
aprevious restart_d clk_d null sleep_d previous null divider_flop
aout out_next clk_d null sleep_d out_d null divider_flop
aconvert [out_d] [level] divider_level

* output timing from the selected tap itself, so it does not move with the time step: two delay stages
* of two poles each, then a latch passing the counted level while the delayed tap is high
bselect first vss V = 0.5*(1+tanh((v(tap_a,vss)*(1-hi(v(invert,vss))) + v(tap_b,vss)*hi(v(invert,vss))
+ - 0.5*v(vdd,vss))/0.05))
rfirst first second 10k
csecond second vss {tau/10k}
bpole1 vss third I = (v(second,vss)-v(third,vss))/10k
cthird third vss {tau/10k}
bslice fourth vss V = 0.5*(1+tanh((v(third,vss)-0.5)/0.1))
rfourth fourth fifth 10k
cfifth fifth vss {tau/10k}
bpole2 vss sixth I = (v(fifth,vss)-v(sixth,vss))/10k
csixth sixth vss {tau/10k}
* asleep the latch is open, so out follows the cleared count; the leak only sets the operating point
bgate gate vss V = smooth((v(sixth,vss)-0.4)/0.2) + hi(v(sleep,vss))*(1 - smooth((v(sixth,vss)-0.4)/0.2))
blatch vss held I = 1f*(v(gate,vss)/hold + 1e6)*(v(level,vss)-v(held,vss))
cheld held vss 1f
bout out vss V = v(vdd,vss)*0.5*(1+tanh((v(held,vss)-0.5)/width))
boutb outb vss V = v(vdd,vss)*0.5*(1-tanh((v(held,vss)-0.5)/width))

* next count from c0..c2, ratio and restart; out high for the first floor(N/2) counts
.model divider_sense adc_bridge in_low=0 in_high=0 rise_delay=20p fall_delay=20p
.model divider_select d_genlut table_values="01010011" rise_delay=[20p] fall_delay=[20p] input_delay=[0]
.model divider_next d_genlut rise_delay=[1p] fall_delay=[1p] input_delay=[0]
+ table_values="10101000101010001010101010101010111111111111111111111111111111111010100010101000101010101010101010101000101010001010101010101010011000000110010001100110011001100000000000000000000000000000000001100000011001000110011001100110011000000110010001100110011001100001100000011100000111100001111000000000000000000000000000000000000110000001110000011110000111100001100000011100000111100001111011000111110000111110000111100001111111111111111111111111111111111100011111000011111000011110000111000111110000111110000111100001"
.model divider_flop d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=60p fall_delay=60p ic=0
.model divider_level dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=30p t_fall=30p
.ends
