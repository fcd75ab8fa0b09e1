* ==============================================================================
* rx_term.sp: behavioural termination, pad load and vterm
* ==============================================================================
.subckt rx_term padp padn vterm vcc vdd vss
cpadp  padp  vss 200f
cpadn  padn  vss 200f
rtp    padp  vterm 50
rtn    padn  vterm 50
bterm  vt0   vss v = v(vcc) - 0.7
rout   vt0   vterm 5
.ends rx_term
