.subckt det_delay vdd vss pulse t0 t1 t2 t3 clk

* replica of the injection switch gate
cswitch pulse vss 3f

* trimmed ramp started by the pulse's trailing edge, then a 2 ns one-shot
* tau0 holds the clock about 250 ps later than the gates alone, as the transistor det_delay does for the divider
.param cramp=10f tau0=430p taustep=13p tauhold=2.9n
.func hi(x) {0.5*(1+tanh((x-0.5*v(vdd,vss))/0.05))}
btrim code vss V = hi(v(t0,vss)) + 2*hi(v(t1,vss)) + 4*hi(v(t2,vss)) + 8*hi(v(t3,vss))
bramp vss ramp I = (1-hi(v(pulse,vss)))*v(vdd,ramp)*cramp/(tau0+taustep*v(code,vss))
+ - hi(v(pulse,vss))*v(ramp,vss)/1k
cramp ramp vss {cramp}
bhold vss hold I = hi(v(ramp,vss))*v(vdd,hold)*cramp/tauhold - hi(v(pulse,vss))*v(hold,vss)/1k
chold hold vss {cramp}
bshot first vss V = v(vdd,vss)*hi(v(ramp,vss))*(1-hi(v(hold,vss)))
rfirst first edge 1k
cedge edge vss 10f
bdrive drive vss V = v(vdd,vss)*hi(v(edge,vss))
rdrive drive clk 300
.ends
