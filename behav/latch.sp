* ==============================================================================
* latch.sp: behavioural CML latch shared by the clocked views
* ==============================================================================
* Transparent while v(ckp) > v(ckn), regenerative hold otherwise. The state x
* is the differential output, +-0.25 V, so each side swings 250 mV below vcc.
.subckt bh_latch dp dn ckp ckn qp qn vcc vss
btrack vss x  i = 0.25m*(0.5*(1+tanh((v(ckp)-v(ckn))/0.03))*tanh((v(dp)-v(dn))/0.02)
+                 + 0.5*(1-tanh((v(ckp)-v(ckn))/0.03))*tanh(v(x)/0.02))
rx     x  vss 1k
cx     x  vss 8f
bqp    qp vss v = v(vcc) - 0.125 + v(x)/2
bqn    qn vss v = v(vcc) - 0.125 - v(x)/2
.ends bh_latch
