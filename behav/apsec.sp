* ==============================================================================
* apsec.sp: behavioural all-pass section with 3-bit delay code
* ==============================================================================
* tau = R (C0 + code Cu) with R = 1k, from 25 ps to 102 ps.
.model bh_sw sw vt=0.6 vh=0.05 ron=1 roff=1g
.subckt apsec inp inn outp outn dly0 dly1 dly2 iref vcasc vcc vdd vss
riref  iref  vss 10k
bgm1   vss   lp   i = (v(inp)-v(inn))/1k
rlp    lp    vss  1k
clp    lp    vss  25f
s0     lp    c0   dly0 vss bh_sw
c0     c0    vss  11f
s1     lp    c1   dly1 vss bh_sw
c1     c1    vss  22f
s2     lp    c2   dly2 vss bh_sw
c2     c2    vss  44f
bsum   vss   nd   i = (2*v(lp) - (v(inp)-v(inn)))/1k
rd     nd    vss  1k
cd     nd    vss  6.4f
bop    outp  vss  v = v(vcc) - 1.1 + v(nd)/2
bon    outn  vss  v = v(vcc) - 1.1 - v(nd)/2
.ends apsec
