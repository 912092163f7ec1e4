.subckt phase_buffer vdd vss inp inn sleep out

* delay_ps from the input crossing to out at mid supply, edge_ps from 10 to 90%
.param delay_ps=180 edge_ps=50
.param tau={delay_ps*1e-12/1.67} width={edge_ps*1e-12/(7.4*tau)}
.func hi(x) {smooth((x/v(vdd,vss) - 0.3)/0.4)}
.func smooth(u) {min(max(u,0),1)*min(max(u,0),1)*(3 - 2*min(max(u,0),1))}

* input pair gates
cinp inp vss 2f
cinn inn vss 2f

* comparator, two equal poles for the delay, then the output slicer
bcomp first vss V = 0.5*(1+tanh(v(inp,inn)/0.1))
rfirst first second 10k
csecond second vss {tau/10k}
bpole vss third I = (v(second,vss)-v(third,vss))/10k
cthird third vss {tau/10k}
bout out vss V = v(vdd,vss)*0.5*(1+tanh((v(third,vss)-0.5)/width))*(1-hi(v(sleep,vss)))
.ends
