* ==============================================================================
* window.sp: behavioural three-input AND of divider phases
* ==============================================================================
.subckt window ap an bp bn cp cn wp wn iref vcasc vcc vdd vss
riref  iref  vss  10k
band   nd    vss  v = 0.5*(2*t(v(ap)-v(an))*t(v(bp)-v(bn))*t(v(cp)-v(cn)) - 1)
bop    wp    vss  v = v(vcc) - 0.125 + v(nd)/2
bon    wn    vss  v = v(vcc) - 0.125 - v(nd)/2
.func t(x) {0.5*(1+tanh(x/0.03))}
.ends window
