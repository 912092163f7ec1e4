.subckt ref_buffer vdd vss ref_in ref_clk ref_p ref_n

* input gate
cin ref_in vss 10f

* threshold at mid supply, then complementary drivers
.func hi(x) {0.5*(1+tanh((x-0.5*v(vdd,vss))/0.05))}
bcomp first vss V = v(vdd,vss)*hi(v(ref_in,vss))
rfirst first slow 1k
cslow slow vss 75f
bsharp second vss V = v(vdd,vss)*hi(v(slow,vss))
rsecond second edge 1k
cedge edge vss 10f
bclk clkdrive vss V = v(vdd,vss)*hi(v(edge,vss))
rclk clkdrive ref_clk 300
bp pdrive vss V = v(vdd,vss)*hi(v(edge,vss))
rp pdrive ref_p 300
bn ndrive vss V = v(vdd,vss)*(1-hi(v(edge,vss)))
rn ndrive ref_n 300
.ends
