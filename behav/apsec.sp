* ==============================================================================
* apsec.sp: behavioural all-pass section with 3-bit delay code
* ==============================================================================
* tau = R (C0 + code Cu) with R = 1k, from 25 ps to 102 ps. Each capacitor
* hangs on a code-controlled conductance, which .ac and .tran both follow.
.subckt apsec inp inn outp outn dly0 dly1 dly2 iref vcasc vcc vdd vss
riref  iref  vss 10k
bgm1   vss   lp   i = (v(inp)-v(inn))/1k
rlp    lp    vss  1k
clp    lp    vss  25f
b0     lp    c0   i = (v(lp)-v(c0))*(0.1*u(v(dly0)-0.6) + 1n)
c0     c0    vss  11f
b1     lp    c1   i = (v(lp)-v(c1))*(0.1*u(v(dly1)-0.6) + 1n)
c1     c1    vss  22f
b2     lp    c2   i = (v(lp)-v(c2))*(0.1*u(v(dly2)-0.6) + 1n)
c2     c2    vss  44f
bsum   vss   nd   i = (2*v(lp) - (v(inp)-v(inn)))/1k
rd     nd    vss  1k
cd     nd    vss  6.4f
bop    outp  vss  v = v(vcc) - 1.1 + v(nd)/2
bon    outn  vss  v = v(vcc) - 1.1 - v(nd)/2
.ends apsec
