* ==============================================================================
* div2.sp: behavioural divide-by-two with reset
* ==============================================================================
* While rst is high the master is transparent to a low input, so every divider starts
* from q low, and the slave follows on the first low clock.
.subckt div2 ckp ckn rst qp qn qbp qbn iref vcasc vcc vdd vss
riref  iref  vss  10k
bfp    fp    vss  v = v(vcc) - 0.125 + 0.5*(1-u(v(rst)-0.6))*(v(qbn)-v(qbp)) - 0.25*u(v(rst)-0.6)
bfn    fn    vss  v = v(vcc) - 0.125 - 0.5*(1-u(v(rst)-0.6))*(v(qbn)-v(qbp)) + 0.25*u(v(rst)-0.6)
bck    ckr   vss  v = (v(ckp)-v(ckn))*(1-u(v(rst)-0.6)) + 0.2*u(v(rst)-0.6)
bckb   ckrb  vss  v = -v(ckr)
xm     fp fn ckr ckrb qp qn vcc vss bh_latch
xs     qp qn ckrb ckr qbp qbn vcc vss bh_latch
.ends div2
