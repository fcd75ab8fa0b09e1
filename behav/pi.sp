* ==============================================================================
* pi.sp: behavioural phase interpolator, signs and sixteen unit selects
* ==============================================================================
.subckt pi ip in qp qn ckp ckn si sq a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12
+ a13 a14 a15 iref vcasc vcc vdd vss
riref  iref  vss  10k
bnq    nq    vss  v = (b(v(a0))+b(v(a1))+b(v(a2))+b(v(a3))+b(v(a4))+b(v(a5))+b(v(a6))+b(v(a7))
+                    + b(v(a8))+b(v(a9))+b(v(a10))+b(v(a11))+b(v(a12))+b(v(a13))+b(v(a14))+b(v(a15)))/16
bmix   vss   nd   i = 0.25m*tanh(((1-2*b(v(si)))*(1-v(nq))*(v(ip)-v(in))
+                    + (1-2*b(v(sq)))*v(nq)*(v(qp)-v(qn)))/0.08)
rd     nd    vss  1k
cd     nd    vss  5f
bop    ckp   vss  v = v(vcc) - 0.125 + v(nd)/2
bon    ckn   vss  v = v(vcc) - 0.125 - v(nd)/2
.func b(x) {u(x - 0.6)}
.ends pi
