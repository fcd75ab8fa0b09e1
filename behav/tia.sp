* ==============================================================================
* tia.sp: behavioural summing TIA, 280 ohm, 9 GHz
* ==============================================================================
.subckt tia ip in outp outn iref vcasc vcc vdd vss
riref  iref  vss  10k
bsum   sum   vss  v = v(vcc) - 0.5
vsp    ip    sum  0
vsn    in    sum  0
bgm    vss   nd   i = 0.6m*tanh((i(vsn) - i(vsp))*280/0.6)
rd     nd    vss  1k
cd     nd    vss  17.7f
bop    outp  vss  v = v(vcc) - 1.1 + v(nd)/2
bon    outn  vss  v = v(vcc) - 1.1 - v(nd)/2
.ends tia
