.subckt ring_core vdd vss vring vbn sleep b0 b1 b2 b3 b4 inj1 inj2 ref_p ref_n
+ repa_p repa_n repb_p repb_n s1p s1n s2p s2n s3p s3n

* free-running f = kf*I/(1 + band*cunit/cnode) for the current I into vring, with injection off
* kf in Hz per ampere at band 0; cnode is each node's whole capacitance, outside loads included
.param kf=1.554e12 cunit=4.5f cnode=78f
.param rload=1.3k period=2.2562
* period is the ring's period in units of cnode/(alpha*vring), measured on this model
.param alpha={kf*cnode*period/rload} gon={1/100}
.func hi(x) {smooth((x/v(vdd,vss) - 0.3)/0.4)}
.func smooth(u) {min(max(u,0),1)*min(max(u,0),1)*(3 - 2*min(max(u,0),1))}

* ring load and control decode
rload vring vss {rload}
bband band vss V = hi(v(b0,vss)) + 2*hi(v(b1,vss)) + 4*hi(v(b2,vss)) + 8*hi(v(b3,vss)) + 16*hi(v(b4,vss))
bsleep asleep vss V = hi(v(sleep,vss))
bscale scale vss V = max(v(vring,vss),0.05)
bcur istage vss V = alpha*v(scale,vss)*v(scale,vss)*(1-v(asleep,vss))/(1 + v(band,vss)*cunit/cnode)

* ring stages
xs1p vss s1p s3p s1n istage scale asleep ring_core_node
xs1n vss s1n s3n s1p istage scale asleep ring_core_node
xs2p vss s2p s1p s2n istage scale asleep ring_core_node
xs2n vss s2n s1n s2p istage scale asleep ring_core_node
xs3p vss s3p s2p s3n istage scale asleep ring_core_node
xs3n vss s3n s2n s3p istage scale asleep ring_core_node

* injection switches, nfet w=6 from the node common mode; the stage 3 dummy is only its junctions
binj1 s1p s1n I = gon*0.5*(1+tanh((v(inj1,vss)-0.5*v(scale,vss)-0.55)/0.12))*v(s1p,s1n)
binj2 s2p s2n I = gon*0.5*(1+tanh((v(inj2,vss)-0.5*v(scale,vss)-0.55)/0.12))*v(s2p,s2n)
cgate1 inj1 vss 9f
cgate2 inj2 vss 9f

* replica stages on the ring's band and current
xrap vss repa_p ref_n repa_n istage scale asleep ring_core_node
xran vss repa_n ref_p repa_p istage scale asleep ring_core_node
xrbp vss repb_p repa_n repb_n istage scale asleep ring_core_node
xrbn vss repb_n repa_p repb_p istage scale asleep ring_core_node
cvbn vbn vss 2f
.ends

* one node: inverting drive from in, cross-coupled drive from the complement and a load conductance
* holding it inside 0..vring; every term is in units of vring, so the node moves in time scaled by vring
* band capacitance enters as a lower drive, so no switched capacitor breaks the steps
.subckt ring_core_node vss out in comp istage scale asleep
.param gain=6 cross=0.4 cfixed=64f
bdrive vss out I = v(istage,vss)*(tanh(gain*(0.5-v(in,vss)/v(scale,vss)))
+ + cross*tanh(gain*(0.5-v(comp,vss)/v(scale,vss))) - 2*(1+cross)*(v(out,vss)/v(scale,vss)-0.5))
+ - v(asleep,vss)*v(out,vss)/1k
* 78 fF with the junctions, four buffer inputs and wire
cnode out vss {cfixed}
* injection switch junctions, the off dummy's on stage 3
cjunction out vss 2f
.ends
