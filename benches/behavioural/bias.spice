.subckt bias vdd vss sleep vbn

* fixed mirror gate, 10 ns settling
.func hi(x) {smooth((x/v(vdd,vss) - 0.3)/0.4)}
.func smooth(u) {min(max(u,0),1)*min(max(u,0),1)*(3 - 2*min(max(u,0),1))}
bset target vss V = 0.6*(1-hi(v(sleep,vss)))
rset target vbn 10k
cset vbn vss 1p
.ends
