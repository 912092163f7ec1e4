.subckt pulse_gen vdd vss in en out

* in AND NOT(in delayed); the delay node charges slowly while in is high and resets fast
.func hi(x) {0.5*(1+tanh((x-0.5*v(vdd,vss))/0.05))}
bdelay vss late I = hi(v(in,vss))*(v(vdd,late)/13k) - (1-hi(v(in,vss)))*v(late,vss)/1k
clate late vss 10f
band first vss V = v(vdd,vss)*hi(v(in,vss))*(1-hi(v(late,vss)))*hi(v(en,vss))
rfirst first edge 1k
cedge edge vss 25f
bdrive drive vss V = v(vdd,vss)*hi(v(edge,vss))
rdrive drive out 300
.ends
