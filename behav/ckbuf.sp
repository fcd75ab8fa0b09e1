* ==============================================================================
* ckbuf.sp: behavioural limiting clock buffer
* ==============================================================================
.subckt ckbuf inp inn outp outn iref vcasc vcc vdd vss
riref  iref  vss  10k
bgm    vss   nd   i = 0.25m*tanh((v(inp)-v(inn))/0.05)
rd     nd    vss  1k
cd     nd    vss  5f
bop    outp  vss  v = v(vcc) - 0.125 + v(nd)/2
bon    outn  vss  v = v(vcc) - 0.125 - v(nd)/2
.ends ckbuf
