* ==============================================================================
* inbuf.sp: behavioural input buffer, unity gain, 15 GHz
* ==============================================================================
.subckt inbuf inp inn outp outn iref vcasc vcc vdd vss
riref  iref  vss 10k
bgm    vss   nd  i = 1m*0.5*tanh((v(inp)-v(inn))/0.5)
rd     nd    vss 2k
cd     nd    vss 5.3f
bop    outp  vss v = v(vcc) - 1.1 + v(nd)/2
bon    outn  vss v = v(vcc) - 1.1 - v(nd)/2
.ends inbuf
