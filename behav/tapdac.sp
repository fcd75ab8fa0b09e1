* ==============================================================================
* tapdac.sp: behavioural 5-bit plus sign current DAC
* ==============================================================================
.subckt tapdac w0 w1 w2 w3 w4 sgn ctlp ctln iref vcasc vcc vdd vss
riref  iref  vss  10k
bp     ctlp  vss  i = 0.25m*v(iref)/0.5*(1 + s(v(sgn))*m(v(w0),v(w1),v(w2),v(w3),v(w4))/31)
bn     ctln  vss  i = 0.25m*v(iref)/0.5*(1 - s(v(sgn))*m(v(w0),v(w1),v(w2),v(w3),v(w4))/31)
.func b(x) {u(x - 0.6)}
.func s(x) {1 - 2*b(x)}
.func m(a0, a1, a2, a3, a4) {b(a0) + 2*b(a1) + 4*b(a2) + 8*b(a3) + 16*b(a4)}
.ends tapdac
