.subckt fine_dac vdd vss vbn sleep f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 vring

* current into vring, ibase at code 0 and span its relative rise at code 1023, scaled by the mirror gate
.param ibase=0.874m span=0.28
.func hi(x) {smooth((x/v(vdd,vss) - 0.3)/0.4)}
.func smooth(u) {min(max(u,0),1)*min(max(u,0),1)*(3 - 2*min(max(u,0),1))}
bcode code vss V = hi(v(f0,vss)) + 2*hi(v(f1,vss)) + 4*hi(v(f2,vss)) + 8*hi(v(f3,vss))
+ + 16*hi(v(f4,vss)) + 32*hi(v(f5,vss)) + 64*hi(v(f6,vss)) + 128*hi(v(f7,vss)) + 256*hi(v(f8,vss))
+ + 512*hi(v(f9,vss))
bout vss vring I = ibase*(1+span*v(code,vss)/1023)*max(v(vbn,vss),0)/0.6*(1-hi(v(sleep,vss)))
.ends
